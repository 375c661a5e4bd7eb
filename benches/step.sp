* step: load step 1 -> 100 uA and back with 1 us edges (row undershoot; review R8)
* The 1 uA base load is 1.2 MOhm; the step adds a 99 uA source, which stays at 0 until the macro
* regulates (a current source on a discharged VOUT would pull it below VSS).
* Powered up in power-down (VDD ramp of 20 us), woken at 40 us with 1 uA (1.2 MOhm); the step starts at 600 us, lasts 300 us and returns.
* undershoot_mv: VOUT just before the step less its lowest value in the 200 us after it.
* overshoot_mv: VOUT's highest value in the 200 us after the return less its value before the step.
* pg_low_us: time PG spends low from the step to the end of the run (0 for an in-spec step, R8).
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
xmode EN PD mode_pins ten=40u tpd=40u
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
rload VOUT 0 1.2meg
iload VOUT 0 pwl(0 0 600u 0 601u 99u 900u 99u 901u 0)
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg) v(pglow)
.tran 50n 1.2m
.meas tran vout_pre find v(vout) at=599u
.meas tran vout_min min v(vout) from=600u to=800u
.meas tran vout_max max v(vout) from=900u to=1.1m
.meas tran undershoot_mv param='(vout_pre-vout_min)*1000'
.meas tran overshoot_mv param='(vout_max-vout_pre)*1000'
.meas tran pg_pre_v find v(pg) at=599u
* PG low as a 0/1 waveform for the integral (a bench-only behavioural source)
bpglow pglow 0 v='v(pg) < 0.5*vdd ? 1 : 0'
.meas tran pg_low_s integ v(pglow) from=600u to=1.2m
.meas tran pg_low_us param='pg_low_s*1e6'
.end
