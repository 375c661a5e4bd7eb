* supply_step: VDD steps 1.5 -> 2.2 V and back while regulating (reviews A3, B4, R11)
* VDD ramps to 1.5 V in 20 us with EN tied high and PD low (the start of the start bench); at 450 us
* VDD rises to 2.2 V in {tedge}, and 150 us after the top falls back to 1.5 V in {tedge}; 10 uA load.
* peak_v: VOUT's highest value from the rising edge to the end; dip_v: its lowest. The steps span the
* specification's supply range, so they are the same at every corner.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8 tedge=1e-6
.param tup=450u tdn={450u+tedge+150u} tend={450u+2*tedge+300u}
vdd VDD 0 pwl(0 0 20u 1.5 {tup} 1.5 {tup+tedge} 2.2 {tdn} 2.2 {tdn+tedge} 1.5)
ren VDD EN 1k
rpd 0 PD 1k
cen EN 0 1p
cpd PD 0 1p
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg) v(vdd)
.tran 100n {tend}
.meas tran vout_pre_v find v(vout) at={tup-1u}
.meas tran peak_v max v(vout) from={tup} to={tend}
.meas tran dip_v min v(vout) from={tup} to={tend}
.end
