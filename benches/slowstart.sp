* slowstart: the supercapacitor's own ramp, 0 to vdd in 2 s (second review, case 5)
* EN tied high and PD low as in start; every node starts at 0 V with the supply (the zero-current
* state), and no supply edge helps the reference start. VOUT is read 300 us after the ramp ends.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 2 {vdd})
ren VDD EN 1k
rpd 0 PD 1k
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(vdd) v(pg) v(xdut.xm.rdy)
.tran 1m 2.0003 0 1m
.meas tran vout_v find v(vout) at=2.0003
.meas tran peak_v max v(vout) from=0 to=2.0003
.end
