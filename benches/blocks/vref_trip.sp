ldo_vref block bench: headroom trip of RDY on a slow supply drift, and RDY's fall delay on a fast fall
* VDD rises to the corner's {vdd} in 10 us (ENR following through 1 kOhm), moves to 1.6 V at 20-30 us
* and holds until 400 us, when VREF has settled; it then drifts down to 1.1 V at 0.5 mV/us, back up to
* 1.6 V at the same rate, holds, and falls from 1.6 to 0.6 V in 40 us (25 mV/us, the 50 us brown-out's
* slope) at 2.5 ms. Loads as in vref_start.
* Figures:
*   vdd_fall_v      VDD where RDY falls on the slow drift
*   vdd_rise_v      VDD where RDY rises again on the way back (plan: at most 1.47 V)
*   vdd_head_v      the reference's headroom: VDD where VREF has fallen 0.3 % below its value at 1.6 V
*                   (the line share of the output accuracy budget)
*   trip_margin_mv  vdd_fall_v - vdd_head_v (plan: at least 20 mV on every seed)
*   t_fall_us       fast fall: from VDD crossing vdd_fall_v to RDY below half of VDD (plan: 5 us)
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../ip/ldo_vref.spice
.param vdd=1.8
.option method=gear reltol=1e-4

Vdd vdd 0 pwl(0 0 10u {vdd} 20u {vdd} 30u 1.6 400u 1.6 1.4m 1.1 2.4m 1.6 2.5m 1.6 2.54m 0.6 2.6m 0.6)
Ren vdd enr 1k
xdut vdd 0 enr vref vbn vbp rdy ldo_vref
Cvref vref 0 0.3p
Cvbn vbn 0 1p
Cvbp vbp vdd 0.5p
xmt ib_d vbn 0 0 sg13_hv_nmos w=1u l=4u
Vib ib_d 0 0.6
Crdy rdy 0 5f

.control
set num_threads=1
save v(vdd) v(vref) v(rdy)
tran 50n 2.6m 0 200n
let rdyr = v(rdy)/(v(vdd)+1e-3)
meas tran vref0 find v(vref) at=400u
let vhead = 0.997*vref0
meas tran t_h when v(vref)=$&vhead fall=1 from=400u
meas tran vdd_head_m find v(vdd) at=$&t_h
meas tran t_f when rdyr=0.5 fall=1 from=400u
meas tran vdd_fall_m find v(vdd) at=$&t_f
meas tran t_r when rdyr=0.5 rise=1 from=$&t_f
meas tran vdd_rise_m find v(vdd) at=$&t_r
let trip_margin_mv = (vdd_fall_m - vdd_head_m)*1e3
meas tran t_x when v(vdd)=$&vdd_fall_m fall=1 from=2.5m
meas tran t_y when rdyr=0.5 fall=1 from=2.5m
let t_fall_us = (t_y - t_x)*1e6
echo "vdd_fall_v = $&vdd_fall_m"
echo "vdd_rise_v = $&vdd_rise_m"
echo "vdd_head_v = $&vdd_head_m"
echo "trip_margin_mv = $&trip_margin_mv"
echo "t_fall_us = $&t_fall_us"
.endc
.end
