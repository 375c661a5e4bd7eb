* supply_step: a 1 us supply step from 1.5 V to 2.2 V while regulating (review R11)
* VDD ramps to 1.5 V in 20 us with EN tied high and PD low (the start of the start bench); at 500 us VDD steps to 2.2 V in 1 us; 10 uA load. peak_v is VOUT's highest
* value after the step. The step spans the specification's supply range, so it is the same at every
* corner.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u 1.5 500u 1.5 501u 2.2)
ren VDD EN 1k
rpd 0 PD 1k
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg)
.tran 100n 700u
.meas tran vout_pre_v find v(vout) at=499u
.meas tran peak_v max v(vout) from=500u to=700u
.end
