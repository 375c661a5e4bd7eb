* step: load steps 1 -> 100 uA and back, then 0 -> 100 uA and back, 1 us edges (rows undershoot,
* pg_on_step, release_peak; reviews R8, A14, B3)
* Powered up in power-down (VDD ramp of 20 us), woken at 40 us with no load. Loads are current sources
* switched on only once the macro regulates (a current source on a discharged VOUT would pull it below
* VSS): 1 uA from 400 us; 99 uA more from 600 us to 900 us; the 1 uA off at 1 ms; from the settled
* zero load, 100 uA from 1.3 ms to 1.6 ms.
* undershoot_mv: VOUT just before the first step less its lowest value in the 200 us after it.
* overshoot_mv: VOUT's highest value in the 200 us after the return less its value before the step.
* pg_low_us: time PG spends low from the first step to 1.3 ms (0 for the in-spec 1 -> 100 uA step, R8).
* zl_peak_v: VOUT's highest value after the release of 100 uA to zero load (A14, B3).
.include models_tt.spice
.include ../ip/ldo.spice
.include drive.spice
.param vdd=1.8
vdd VDD 0 pwl(0 0 20u {vdd})
xmode EN PD mode_pins ten=40u tpd=40u
xcode VDD TRIM3 TRIM2 TRIM1 TRIM0 trim_code code=8
iload VOUT 0 pwl(0 0 400u 0 401u 1u 600u 1u 601u 100u 900u 100u 901u 1u 1m 1u 1.001m 0 1.3m 0 1.301m 100u 1.6m 100u 1.601m 0)
xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG ldo
.save v(vout) v(pg) v(pglow)
.tran 0.2u 1.8m 0 0.5u
.meas tran vout_pre find v(vout) at=599u
.meas tran vout_min min v(vout) from=600u to=800u
.meas tran vout_max max v(vout) from=900u to=1.1m
.meas tran undershoot_mv param='(vout_pre-vout_min)*1000'
.meas tran overshoot_mv param='(vout_max-vout_pre)*1000'
.meas tran pg_pre_v find v(pg) at=599u
* PG low as a 0/1 waveform for the integral (a bench-only behavioural source). Smooth (a 5 mV wide
* tanh at VDD/2): a 0/1 step in v(pg) flipped at every Newton iteration at PG's edge and stopped
* ngspice there with 'timestep too small' at any step (doc/failures.md).
bpglow pglow 0 v='0.5 - 0.5*tanh((v(pg) - 0.5*vdd)/5m)'
.meas tran pg_low_s integ v(pglow) from=600u to=1.3m
.meas tran pg_low_us param='pg_low_s*1e6'
.meas tran zl_pre_v find v(vout) at=1.299m
.meas tran zl_peak_v max v(vout) from=1.6m to=1.8m
.meas tran zl_min_v min v(vout) from=1.6m to=1.8m
.end
