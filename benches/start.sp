* start: supply ramped from 0 V with EN tied high and PD low (row startup; reviews R7, R11)
* VDD rises from 0 to vdd in 100 us; EN follows VDD through 1 kOhm, PD is held at VSS through 1 kOhm.
* VOUT is read from the transient 300 us after the ramp: the self-biased reference, the ARM latch and
* the loop must start by themselves. peak_v is VOUT's highest value anywhere in the run (R11).
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 100u {vdd})
ren VDD EN 1k
rpd 0 PD 1k
cen EN 0 1p
cpd PD 0 1p
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(vdd) v(pg) v(xdut.xm.arm) v(xdut.xm.vref) v(xdut.xm.vreff) v(xdut.xm.rdy)
.tran 100n 420u 0 0.5u
.meas tran vout_v find v(vout) at=400u
.meas tran peak_v max v(vout) from=0 to=420u
.meas tran arm_end_v find v(xdut.xm.arm) at=400u
.end
