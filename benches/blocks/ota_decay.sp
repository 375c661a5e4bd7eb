ota_decay: the end of BOOST in ldo_ota, its boost currents' decay after BOOST falls
* Block bench of the decaying boost (reviews A1, B2). ldo_ota biased by IB = 50 nA into diodes of the
* reference's sizes, inputs at 0.537 V, its output on 10 pF; the divider's bleeder is a copy
* (100u/4u) on BSTN with its drain at 1.2 V. BOOST rises at 10 us and falls at 60 us. Prints
*   ibleed_ua   the bleeder's current at full boost (at 55 us), uA
*   t_start_us  BOOST's fall to the bleeder at 90 % of it (how slowly the decay starts)
*   tau_us      the decay's time constant: the time from 50 % to 50 %/e of the full current
*   ibleed_end_na  what is left 1 ms after BOOST's fall, nA
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.8
.include ../../ip/ldo_ota.spice
vdd vdd 0 {vdd}
ibn vdd vbn 50n
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u
ibp vbp 0 50n
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u
* the bias lines' load in the macro (gates of the other blocks and the wire): 0.5 pF each
cvbn vbn 0 0.5p
cvbp vbp vdd 0.5p
vin inp 0 0.537
vena ena_s 0 {vdd}
rena ena_s ena 1k
vbst bst_s 0 pwl(0 0 10u 0 10.01u {vdd} 60u {vdd} 60.01u 0)
rbst bst_s boost 1k
xota vdd 0 ena boost inp inp out vbn vbp blo bli bstn ldo_ota
vlvl blo bli 0
cout out 0 10p
* the divider's bleeder, its drain held at VOUT's 1.2 V through a 0 V meter
vbl vbl 0 1.2
xbleed vbl bstn 0 0 sg13_hv_nmos w=100u l=4u
.control
set num_threads=1
save i(vbl) v(blo) v(bstn) v(boost)
tran 100n 1.1m 0 1u
let ib = -i(vbl)
meas tran ifull find ib at=55u
let i90 = 0.9 * ifull
let i50 = 0.5 * ifull
let i18 = 0.5 * ifull / exp(1)
meas tran t90 when ib=i90 fall=1 td=60u
meas tran t50 when ib=i50 fall=1 td=60u
meas tran t18 when ib=i18 fall=1 td=60u
meas tran iend find ib at=1.06m
let ibleed_ua = ifull * 1e6
let t_start_us = (t90 - 60.01e-6) * 1e6
let tau_us = (t18 - t50) * 1e6
let ibleed_end_na = iend * 1e9
print ibleed_ua t_start_us tau_us ibleed_end_na
.endc
.end
