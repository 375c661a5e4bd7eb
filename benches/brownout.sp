* brownout: supply 2.2 -> 0.6 V and back at 1 V/ms with EN high (review R10)
* VDD ramps to 2.2 V in 20 us with EN tied high; VDD falls from 1 ms to 2.6 ms, stays at 0.6 V for 0.4 ms, and
* rises back by 4.6 ms; the run ends at 5.5 ms. pg_false_us: time PG is high (above half of VDD)
* while VOUT is below 1.08 V. The ramp spans the specification's range, the same at every corner.
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8 iload=0
vdd VDD 0 pwl(0 0 20u 2.2 1m 2.2 2.6m 0.6 3m 0.6 4.6m 2.2)
ren VDD EN 1k
rpd 0 PD 1k
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 {1.2/max(iload,1e-9)}
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg) v(vdd) v(pgfalse)
.tran 200n 5.5m
* PG high while VOUT is below 1.08 V, as a 0/1 waveform for the integral (a bench-only behavioural source)
bfalse pgfalse 0 v='(v(pg) > 0.5*v(vdd)) && (v(vout) < 1.08) ? 1 : 0'
.meas tran pg_false_s integ v(pgfalse) from=0.5m to=5.5m
.meas tran pg_false_us param='pg_false_s*1e6'
.meas tran vout_end_v find v(vout) at=5.5m
.end
