* function: the whole regulator wakes from power-down and regulates (rows function_tt, function)
* VDD ramps from 0 in 20 us with PD high (powered up in power-down); PD falls and EN rises at 40 us
* through 1 kOhm with 10 ns edges; 10 uA load (120 kOhm at 1.2 V); trim code 8.
* VOUT is read from the transient 400 us after enable, never from an operating point (review R7).
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
xmode EN PD mode_pins ten=40u tpd=40u
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 120k
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg)
.tran 100n 460u 0 0.5u
.meas tran vout_v find v(vout) at=440u
.meas tran pg_v find v(pg) at=440u
.end
