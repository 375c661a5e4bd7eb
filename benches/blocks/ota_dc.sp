ota_dc: ldo_ota closed around its real load (pass device, Cc, 200 pF, divider), settled state
* Block bench of the error amplifier (reviews A4, A5). The amplifier drives the real ldo_pass gate
* with the 10 pF Miller cap_cmim to VOUT, the 200 pF output cap_cmim and the real ldo_divider at code
* 8, and its INP takes the divider's FB: the loop is closed, so once settled FB - VREFF is the
* amplifier's input offset (mismatch, plus the few uV that its finite gain needs). The figures come
* from the end of a 1 ms transient (ENA and BOOST rise at 10 us), not from an operating point: the
* nA-biased inner nodes let ngspice's .op land in states that the circuit never reaches. Prints
*   vos_mv      V(FB) - V(INN) in mV (row ota_offset_sigma: its sigma over the mismatch seeds)
*   vmargin_mv  the least VDS - VDSAT in mV over the amplifier's current-carrying devices
*               (row ota_margin: >= 30 mV; boost = 1 adds the boost devices)
*   vgate_v     the pass gate, for reading
* Parameters: iload (A, as a resistor at 1.2 V), boost (0 or 1: the BOOST input, the level joint BLO/BLI
* closed as in the macro). Bias: the unit current IB = 50 nA into diodes of the reference's sizes.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.8 iload=0 boost=0 vrefn=0.537
.include ../../ip/ldo_ota.spice
.include ../../ip/ldo_pass.spice
.include ../../ip/ldo_divider.spice
vdd vdd 0 {vdd}
* bias of ldo_vref: IB into the VBN diode (1u/4u) and out of the VBP diode (2u/4u)
ibn vdd vbn 50n
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
ibp vbp 0 50n
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u
* the bias lines' load in the macro (gates of the other blocks and the wire): 0.5 pF each
cvbn vbn 0 0.5p
cvbp vbp vdd 0.5p
* VREFF: the filtered reference, held by a source behind 1 MOhm
vref vr 0 {vrefn}
rref vr vreff 1meg
* logic levels through 1 kOhm
vena ena_s 0 pwl(0 0 10u 0 10.01u {vdd})
rena ena_s ena 1k
vbst bst_s 0 pwl(0 0 10u 0 10.01u {vdd*boost})
rbst bst_s boost 1k
voff off 0 0
* trim code 8: T3 = 1, T2..T0 = 0
vt3 t3 0 {vdd}
vt3b t3b 0 0
vt2 t2 0 0
vt2b t2b 0 {vdd}
vt1 t1 0 0
vt1b t1b 0 {vdd}
vt0 t0 0 0
vt0b t0b 0 {vdd}
xota vdd 0 ena boost fb vreff gate vbn vbp blo bli bstn ldo_ota
vlvl blo bli 0
xpass vdd 0 gate vout off boost vbn vbp vfall ldo_pass
xcc gate vout cap_cmim w=41u l=41u m=4
xcout vout 0 cap_cmim w=25u l=25u m=212
xdiv vout 0 fb fbpg vbn bstn t3 t2 t1 t0 t3b t2b t1b t0b ldo_divider
rload vout 0 {1.2/max(iload,1e-9)}
.control
set num_threads=1
save v(fb) v(vreff) v(gate) v(vout) v(boost) @n.xota.xm1.nsg13_hv_pmos[vds] @n.xota.xm1.nsg13_hv_pmos[vdss] @n.xota.xm2.nsg13_hv_pmos[vds] @n.xota.xm2.nsg13_hv_pmos[vdss] @n.xota.xm3.nsg13_hv_nmos[vds] @n.xota.xm3.nsg13_hv_nmos[vdss] @n.xota.xm4.nsg13_hv_nmos[vds] @n.xota.xm4.nsg13_hv_nmos[vdss] @n.xota.xm5.nsg13_hv_nmos[vds] @n.xota.xm5.nsg13_hv_nmos[vdss] @n.xota.xm6.nsg13_hv_nmos[vds] @n.xota.xm6.nsg13_hv_nmos[vdss] @n.xota.xm7.nsg13_hv_pmos[vds] @n.xota.xm7.nsg13_hv_pmos[vdss] @n.xota.xm8.nsg13_hv_pmos[vds] @n.xota.xm8.nsg13_hv_pmos[vdss] @n.xota.xm9.nsg13_hv_pmos[vds] @n.xota.xm9.nsg13_hv_pmos[vdss] @n.xota.xm10.nsg13_hv_pmos[vds] @n.xota.xm10.nsg13_hv_pmos[vdss] @n.xota.xmt.nsg13_hv_pmos[vds] @n.xota.xmt.nsg13_hv_pmos[vdss] @n.xota.xnlf.nsg13_hv_pmos[vds] @n.xota.xnlf.nsg13_hv_pmos[vdss] @n.xota.xmcpn.nsg13_hv_nmos[vds] @n.xota.xmcpn.nsg13_hv_nmos[vdss] @n.xota.xmcnp.nsg13_hv_pmos[vds] @n.xota.xmcnp.nsg13_hv_pmos[vdss] @n.xota.xm3b.nsg13_hv_nmos[vds] @n.xota.xm3b.nsg13_hv_nmos[vdss] @n.xota.xm4b.nsg13_hv_nmos[vds] @n.xota.xm4b.nsg13_hv_nmos[vdss] @n.xota.xbt.nsg13_hv_pmos[vds] @n.xota.xbt.nsg13_hv_pmos[vdss] @n.xota.xbc.nsg13_hv_pmos[vds] @n.xota.xbc.nsg13_hv_pmos[vdss] @n.xota.xbb.nsg13_hv_pmos[vds] @n.xota.xbb.nsg13_hv_pmos[vdss] @n.xota.xbs.nsg13_hv_pmos[vds] @n.xota.xbs.nsg13_hv_pmos[vdss] @n.xota.xmcpb.nsg13_hv_nmos[vds] @n.xota.xmcpb.nsg13_hv_nmos[vdss] @n.xota.xlf.nsg13_hv_nmos[vds] @n.xota.xlf.nsg13_hv_nmos[vdss]
tran 200n 1m 0 1u
let nl = length(time) - 1
let vos_mv = (v(fb)[nl] - v(vreff)[nl]) * 1000
let vgate_v = v(gate)[nl]
let vout_v = v(vout)[nl]
print vos_mv vgate_v vout_v
let m_xm1 = abs(@n.xota.xm1.nsg13_hv_pmos[vds][nl]) - @n.xota.xm1.nsg13_hv_pmos[vdss][nl]
let m_xm2 = abs(@n.xota.xm2.nsg13_hv_pmos[vds][nl]) - @n.xota.xm2.nsg13_hv_pmos[vdss][nl]
let m_xm3 = abs(@n.xota.xm3.nsg13_hv_nmos[vds][nl]) - @n.xota.xm3.nsg13_hv_nmos[vdss][nl]
let m_xm4 = abs(@n.xota.xm4.nsg13_hv_nmos[vds][nl]) - @n.xota.xm4.nsg13_hv_nmos[vdss][nl]
let m_xm5 = abs(@n.xota.xm5.nsg13_hv_nmos[vds][nl]) - @n.xota.xm5.nsg13_hv_nmos[vdss][nl]
let m_xm6 = abs(@n.xota.xm6.nsg13_hv_nmos[vds][nl]) - @n.xota.xm6.nsg13_hv_nmos[vdss][nl]
let m_xm7 = abs(@n.xota.xm7.nsg13_hv_pmos[vds][nl]) - @n.xota.xm7.nsg13_hv_pmos[vdss][nl]
let m_xm8 = abs(@n.xota.xm8.nsg13_hv_pmos[vds][nl]) - @n.xota.xm8.nsg13_hv_pmos[vdss][nl]
let m_xm9 = abs(@n.xota.xm9.nsg13_hv_pmos[vds][nl]) - @n.xota.xm9.nsg13_hv_pmos[vdss][nl]
let m_xm10 = abs(@n.xota.xm10.nsg13_hv_pmos[vds][nl]) - @n.xota.xm10.nsg13_hv_pmos[vdss][nl]
let m_xmt = abs(@n.xota.xmt.nsg13_hv_pmos[vds][nl]) - @n.xota.xmt.nsg13_hv_pmos[vdss][nl]
let m_xnlf = abs(@n.xota.xnlf.nsg13_hv_pmos[vds][nl]) - @n.xota.xnlf.nsg13_hv_pmos[vdss][nl]
let m_xmcpn = abs(@n.xota.xmcpn.nsg13_hv_nmos[vds][nl]) - @n.xota.xmcpn.nsg13_hv_nmos[vdss][nl]
let m_xmcnp = abs(@n.xota.xmcnp.nsg13_hv_pmos[vds][nl]) - @n.xota.xmcnp.nsg13_hv_pmos[vdss][nl]
let vm = m_xm1
let vm = (vm + m_xm2 - abs(vm - m_xm2)) / 2
let vm = (vm + m_xm3 - abs(vm - m_xm3)) / 2
let vm = (vm + m_xm4 - abs(vm - m_xm4)) / 2
let vm = (vm + m_xm5 - abs(vm - m_xm5)) / 2
let vm = (vm + m_xm6 - abs(vm - m_xm6)) / 2
let vm = (vm + m_xm7 - abs(vm - m_xm7)) / 2
let vm = (vm + m_xm8 - abs(vm - m_xm8)) / 2
let vm = (vm + m_xm9 - abs(vm - m_xm9)) / 2
let vm = (vm + m_xm10 - abs(vm - m_xm10)) / 2
let vm = (vm + m_xmt - abs(vm - m_xmt)) / 2
let vm = (vm + m_xnlf - abs(vm - m_xnlf)) / 2
let vm = (vm + m_xmcpn - abs(vm - m_xmcpn)) / 2
let vm = (vm + m_xmcnp - abs(vm - m_xmcnp)) / 2
if v(boost)[nl] gt 0.5
let m_xm3b = abs(@n.xota.xm3b.nsg13_hv_nmos[vds][nl]) - @n.xota.xm3b.nsg13_hv_nmos[vdss][nl]
let m_xm4b = abs(@n.xota.xm4b.nsg13_hv_nmos[vds][nl]) - @n.xota.xm4b.nsg13_hv_nmos[vdss][nl]
let m_xbt = abs(@n.xota.xbt.nsg13_hv_pmos[vds][nl]) - @n.xota.xbt.nsg13_hv_pmos[vdss][nl]
let m_xbc = abs(@n.xota.xbc.nsg13_hv_pmos[vds][nl]) - @n.xota.xbc.nsg13_hv_pmos[vdss][nl]
let m_xbb = abs(@n.xota.xbb.nsg13_hv_pmos[vds][nl]) - @n.xota.xbb.nsg13_hv_pmos[vdss][nl]
let m_xbs = abs(@n.xota.xbs.nsg13_hv_pmos[vds][nl]) - @n.xota.xbs.nsg13_hv_pmos[vdss][nl]
let m_xmcpb = abs(@n.xota.xmcpb.nsg13_hv_nmos[vds][nl]) - @n.xota.xmcpb.nsg13_hv_nmos[vdss][nl]
let m_xlf = abs(@n.xota.xlf.nsg13_hv_nmos[vds][nl]) - @n.xota.xlf.nsg13_hv_nmos[vdss][nl]
let vm = vm
let vm = (vm + m_xm3b - abs(vm - m_xm3b)) / 2
let vm = (vm + m_xm4b - abs(vm - m_xm4b)) / 2
let vm = (vm + m_xbt - abs(vm - m_xbt)) / 2
let vm = (vm + m_xbc - abs(vm - m_xbc)) / 2
let vm = (vm + m_xbb - abs(vm - m_xbb)) / 2
let vm = (vm + m_xbs - abs(vm - m_xbs)) / 2
let vm = (vm + m_xmcpb - abs(vm - m_xmcpb)) / 2
let vm = (vm + m_xlf - abs(vm - m_xlf)) / 2
end
let vmargin_mv = vm * 1000
print vmargin_mv
* the least margin's device, for reading
print m_xm1 m_xm2 m_xm3 m_xm4 m_xm5 m_xm6 m_xm7 m_xm8 m_xm9 m_xm10 m_xmt m_xnlf m_xmcpn m_xmcnp
.endc
.end
