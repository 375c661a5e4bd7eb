* pd: supply current in power-down, PD and EN both high (row pd_current)
* VDD ramps from 0 in 20 us with PD high; mean supply current over the last 0.5 ms of a 2 ms run.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
ren VDD EN 1k
rpd VDD PD 1k
cen EN 0 1p
cpd PD 0 1p
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) i(vdd)
.tran 1u 2m
.meas tran ipd_avg avg i(vdd) from=1.5m to=2m
.meas tran ipd_na param='-ipd_avg*1e9'
.meas tran vout_pd_v find v(vout) at=2m
.end
