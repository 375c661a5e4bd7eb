* slowstart: the supercapacitor's slow ramp, 0 to vdd in {tramp} (second review, case 5)
* EN tied high and PD low as in start; every node starts at 0 V with the supply (the zero-current
* state), and no supply edge helps the reference start. The 2 s ramp of a supercapacitor is shortened
* to 20 ms: the physics is the same as long as the ramp stays slow against every time constant of the
* macro (the slowest, the RDY timer and the wake, are below 0.5 ms; 0.1 V of ramp takes 1.1 ms), while
* the record stays short enough for CI. VOUT is read 300 us after the ramp ends; peak_v is the highest
* VOUT anywhere; vdd_rdy_v is VDD when RDY first rises (a reference that starts at a supply below its
* headroom shows here).
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8 tramp=20m
vdd VDD 0 pwl(0 0 {tramp} {vdd} {tramp+400u} {vdd})
ren VDD EN 1k
rpd 0 PD 1k
cen EN 0 1p
cpd PD 0 1p
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(vdd) v(pg) v(xdut.xm.rdy)
.tran 1u {tramp+300u} 0 5u
.meas tran vout_v find v(vout) at={tramp+300u}
.meas tran peak_v max v(vout) from=0 to={tramp+300u}
.meas tran vdd_rdy_v find v(vdd) when v(xdut.xm.rdy)=0.4 rise=1
.end
