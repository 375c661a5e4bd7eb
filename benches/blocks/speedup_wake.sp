speedup_wake: ldo_speedup charging ldo_filter after RDY, from the clamped (power-down) state
* Corner block: tt below. ss_cold: mos_ss, cap_wcs, vdd=1.5, temp 0; ff_hot: mos_ff, cap_bcs,
* vdd=2.2, temp 70.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.8
.temp 27
.option method=gear reltol=1e-4

.include ../../ip/ldo_speedup.spice
.include ../../ip/ldo_filter.spice

.param trdy=5u

* supply; the speed-up's own share through vsu for its current
vdd vdd 0 {vdd}
vsu vdd vddsu 0

* --- stand-ins for the other blocks (bench only) ---
* ldo_vref output: 0.6 V behind its 1 MOhm output impedance, 1 pF on the node, rising at RDY
vrs vrs 0 pwl(0 0 {trdy} 0 {trdy+10n} 0.6)
rref vrs vref 1meg
cref vref 0 1p
* ldo_vref bias: unit cell, 50 nA into the diode-connected w=1u l=4u device
ibn vdd vbn 50n
xmbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
* RDY from ldo_vref: rises with the reference, 10 ns edge, 1 kOhm
vrdy rdys 0 pwl(0 0 {trdy} 0 {trdy+10n} {vdd})
rrdy rdys rdy 1k
* ldo_ctrl's ARM latch, bench-only behavioural stand-in: set at start, cleared when DONE rises.
* dl integrates 10 uA into 0.5 pF once DONE is high, and keeps on by itself past 0.3 V (the
* latch), up to 1 V; ARM falls over about 10 ns
bdl 0 dl i = (v(done) > {vdd/2} || v(dl) > 0.3) && v(dl) < 1 ? 10u : 0
cdl dl 0 0.5p
rdl dl 0 1e12
barm arms 0 v = {vdd} * (1 - min(max((v(dl) - 0.4) / 0.2, 0), 1))
rarm arms arm 1k
* ldo_ota input gate on VREFF: about 0.1 pF
xcg vreff 0 cap_cmim w=8u l=8u

* --- the blocks under test ---
xsu vddsu 0 arm rdy vddsu vref vreff done vbn ldo_speedup
xfl vref vreff 0 ldo_filter

.control
set num_threads=1
save v(vref) v(vreff) v(done) v(arm) v(rdy) i(vsu) @n.xsu.xmpo.nsg13_hv_pmos[ids]
tran 20n 300u
let tr = 5e-6
let err = abs(v(vreff) - v(vref)) / (v(vref) + 1e-3)
meas tran t1 when err=0.01 fall=last
meas tran tdn when v(done)=0.9 rise=1
let iinj = @n.xsu.xmpo.nsg13_hv_pmos[ids]
meas tran qinj integ iinj from=5e-6 to=$&tdn
meas tran resid find err at=$&tdn
meas tran vrf_dn find v(vreff) at=$&tdn
meas tran vrf_end find v(vreff) at=299e-6
meas tran vr_end find v(vref) at=299e-6
meas tran iidle avg i(vsu) from=280e-6 to=300e-6
let t_1pct_us = (t1 - tr) * 1e6
let t_done_us = (tdn - tr) * 1e6
let residual_pct = resid * 100
* the same against the settled reference (VREF at the end of the run, after its own settling)
let residual_final_pct = abs(vrf_dn - vr_end) / vr_end * 100
let injected_pc = qinj * 1e12
let drift_after_done_pct = (vrf_end - vrf_dn) / vr_end * 100
let idle_na = iidle * 1e9
print t_1pct_us t_done_us residual_pct residual_final_pct injected_pc drift_after_done_pct idle_na
.endc
.end
