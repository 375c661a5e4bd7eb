ota_vos: ldo_ota closed around its real load (pass device, Cc, 200 pF, divider), settled offset
* Block bench of the error amplifier alone, for its drawn sign-off (signoff/ldo_ota.toml): the deck
* of ota_dc.sp without its probes of inner devices, which the extracted netlist renames. The
* amplifier drives the real ldo_pass gate with the 10 pF Miller cap_cmim to VOUT, the 200 pF output cap_cmim and the real ldo_divider at code
* 8, and its INP takes the divider's FB: the loop is closed, so once settled FB - VREFF is the
* amplifier's input offset (mismatch, plus the few uV that its finite gain needs). The figures come
* from the end of a 1 ms transient (ENA and BOOST rise at 10 us), not from an operating point: the
* nA-biased inner nodes let ngspice's .op land in states that the circuit never reaches. Prints
*   vos_mv      V(FB) - V(INN) in mV (row ota_vos of signoff/ldo_ota.toml: the systematic offset)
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
save v(fb) v(vreff) v(gate) v(vout)
tran 200n 1m 0 1u
let nl = length(time) - 1
let vos_mv = (v(fb)[nl] - v(vreff)[nl]) * 1000
let vgate_v = v(gate)[nl]
let vout_v = v(vout)[nl]
print vos_mv vgate_v vout_v
.endc
.end
