* iq: supply current with no load, enabled and settled (row iq)
* Powered up in power-down (VDD ramp of 20 us), woken at 40 us; mean supply current over the last
* 0.5 ms of a 2 ms run.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
xmode EN PD mode_pins ten=40u tpd=40u
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) i(vdd)
.tran 0.5u 2m
.meas tran iq_avg avg i(vdd) from=1.5m to=2m
.meas tran iq_ua param='-iq_avg*1e6'
.meas tran vout_v find v(vout) at=2m
.end
