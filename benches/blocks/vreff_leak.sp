vreff_leak: currents into VREFF with the speed-up idle (ARM = 0, reference started), review R3
* Corner block: tt below. ss_cold: mos_ss, cap_wcs, vdd=1.5, temp 0; ff_hot: mos_ff, cap_bcs,
* vdd=2.2, temp 70. R3 binds at ss_cold and ff_hot.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.8

* The currents are fA, far below the 1 pA abstol that bounds KCL at a free node, so VREFF is held
* at VREF (the state R3 asks about: VREFF within 0.1 % of VREF) and the currents are read from the
* 0 V sources, whose terminal voltages are all forced: each is then the devices' own current.

.include ../../ip/ldo_speedup.spice
.include ../../ip/ldo_filter.spice

vdd vdd 0 {vdd}
vsu vdd vddsu 0
* reference stand-in, started: 0.6 V behind 1 MOhm; bias unit cell 50 nA
vrs vrs 0 0.6
rref vrs vref 1meg
ibn vdd vbn 50n
xmbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
* control: idle after a wake (ARM = 0, RDY = 1)
varm arm 0 0
vrdy rdy 0 {vdd}

* VREFF held at VREF; each block's terminal on VREFF through its own 0 V source
vhold vref vreff 0
vpf vreff vf_flt 0
vps vreff vf_su 0
vpo vreff vf_ota 0
xfl vref vf_flt 0 ldo_filter
xsu vddsu 0 arm rdy rdy vref vf_su done vbn ldo_speedup
* ldo_ota input device stand-in: pmos gate on VREFF, source/well at the pair's tail (about 1.3 V)
vtl tl 0 1.3
xmo 0 vf_ota tl tl sg13_hv_pmos w=10u l=2u

* second copy of the filter, both ends held, for the pseudo-resistor's small-signal conductance:
* its model current at 1 mV across (a source in series with the cap_cmim's 55 mOhm reads only to
* about 1 fA, rounding of 0.6 V times 18 S, too coarse for g x 1 mV = 0.2 fA at ss_cold; the
* speed-up's and the gate's ports have no such resistor and read exactly)
vgr vgr 0 0.6
vgh vgh 0 0.6
xfg vgr vgh 0 ldo_filter

.control
set num_threads=1
op
* leakage currents INTO the VREFF node from each terminal other than the pseudo-resistor's
let i_speedup = -i(vps)
let i_sn = -@n.xsu.xsn.nsg13_hv_nmos[ide]
let i_sp = -@n.xsu.xsp.nsg13_hv_pmos[ide]
let i_ota_gate = -i(vpo)
let vref_v = v(vref)
let vreff_v = v(vreff)
let idle_supply = i(vsu)
alter vgr dc = 0.601
op
let g_pseudo = abs(@n.xfg.xmr.nsg13_hv_pmos[ids]) / 1e-3
setplot op1
let g_pseudo = op2.g_pseudo
let leak_sum = i_speedup + i_ota_gate
let vreff_err_pct = 100 * abs(leak_sum) / g_pseudo / vref_v
print i_sn i_sp i_speedup i_ota_gate leak_sum g_pseudo vreff_err_pct idle_supply
.endc
.end
