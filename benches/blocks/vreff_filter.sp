vreff_filter: ldo_filter's response VREF -> VREFF, with the idle speed-up and the amplifier's gate on VREFF
* Corner block: tt below. ss_cold: mos_ss, cap_wcs, vdd=1.5, temp 0; ff_hot: mos_ff, cap_bcs,
* vdd=2.2, temp 70. The ff_hot end (largest pseudo-resistor conductance, smallest cap) binds the
* corner; ss_cold shows the other end of the pseudo-resistor's range.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.8


.include ../../ip/ldo_speedup.spice
.include ../../ip/ldo_filter.spice

vdd vdd 0 {vdd}
* reference stand-in: 0.6 V behind its 1 MOhm output impedance, 1 pF; AC drive on the source
vrs vrs 0 dc 0.6 ac 1
rref vrs vref 1meg
cref vref 0 1p
ibn vdd vbn 50n
xmbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
* idle speed-up after a wake
varm arm 0 0
vrdy rdy 0 {vdd}
xsu vdd 0 arm rdy rdy vref vreff done vbn ldo_speedup
xfl vref vreff 0 ldo_filter
* bench-only DC anchor: VREFF's idle DC point is VREF (less the leakage's 0.03 %, vreff_leak), but
* behind 1e13 Ohm at ss_cold the operating point does not converge there (it fell back to a
* transient op with VREFF at 8 mV). The ideal 1e18 H inductor shorts VREFF to VREF at DC only;
* at 1 mHz its 6e15 Ohm is 1000 x the pseudo-resistor's, so the response is the filter's own
lhold vref vreff 1e18
* ldo_ota input device stand-in on VREFF
vtl tl 0 1.3
xmo 0 vreff tl tl sg13_hv_pmos w=10u l=2u

.control
set num_threads=1
* the kit's 55 mOhm in series with each filter capacitor puts 36 S beside the pseudo-resistor's pS on
* VREFF's row and the operating point diverges from rounding (doc/failures.md); 1 kOhm carries no DC
* current and moves the capacitors' zero to 35 MHz, far above this response
alter @r.xfl.xc1.r1[resistance]=1k
alter @r.xfl.xc2.r1[resistance]=1k
op
let vreff_dc = v(vreff)
let vref_dc = v(vref)
ac dec 20 1m 100k
let h = vdb(vreff) - vdb(vref)
meas ac fc when h=-3 fall=1
meas ac a1k find h at=1k
meas ac a10k find h at=10k
let f_corner_hz = fc
let att_1k_db = -a1k
let att_10k_db = -a10k
print f_corner_hz att_1k_db att_10k_db
print op1.vreff_dc op1.vref_dc
.endc
.end
