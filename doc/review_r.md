# Review table

The findings of the plan's design review (R1-R11, "Design review of the plan" in the project's
shared documents) and of the second review (cases 1-5, `doc/design_review.rst`), with how each is
shown in this project, the figure and its status. Figures are from the sign-off run named in the
README's results table, on the schematic (no layout yet), unless a block bench is named.

| finding | shown by | figure | status |
|---|---|---|---|
| R1 amplifier inputs wired for positive feedback | `loop` bench: sign of the low-frequency return ratio checked before any margin (row `loop_sign`); FB on INP in `ip/ldo.spice`; planted fault `ota_inputs_swapped` | sign_ok = 1 at all three corners, all loads | fixed, met |
| R2 speed-up races the reference; ARM as a pulse | ARM a level set while RDY = 0 (`ip/ldo_ctrl.spice`); `wake` prints `injected_pc` beside `t_ref_us`; `pdpulse` bench: PD pulses of 1, 10, 100 us (row `pd_pulse_return`) | injected_pc 4.9 pC (tt), 4.3 pC (ff_hot); PG back 116-119 us (tt), 108 us (ff_hot) after PD pulses | fixed; ss_cold in CI |
| R3 leakage into VREFF | `leak` bench (block: filter, speed-up, amplifier input), row `vreff_leakage` at ss_cold and ff_hot; the 20 ms no-drift transient is not built | 0.0025 / 0.032 / 0.0002 % (tt / ss_cold / ff_hot, block bench) | met on the block; 20 ms drift run open |
| R4 zero-load margin at ss_cold; slew | minimum-current sink mirrored from VBN (`ip/ldo_divider.spice`); `loop` at 0, 100 nA, 1, 10, 100 uA at every corner, normal and BOOST (rows `phase_margin`, `phase_margin_light`, `phase_margin_boost`); prints `ugf_hz`, `p2_hz` | PM 70.4-89.1 deg tt, 69.6-89.0 deg ss_cold, 72.1-89.3 deg ff_hot; BOOST 68.3-85.6 deg; UGF 3.8-4.2 kHz, p2 24-39 kHz at 0 uA | met |
| R5 feedback-free core can't give a 3:1 bias spread | beta-multiplier bias cell in `ip/ldo_vref.spice`; `vref` bench at the three corners (row `bias_spread`); crossings run once on the block (helper run, schematic): 44.1-54.3 nA, 1.23:1 | 48.6 / 45.6 / 51.4 nA (tt / ss_cold / ff_hot) | fixed |
| R6 accuracy budget | `wake` prints `vout_err_1ms_pct` against DC values read with VREFF's DC value taken as VREF's, and the residual itself (row `wake_residual`, the speed-up's 0.15 % budget); `trim` (row `vout_trimmed`) | vout_err_1ms_pct 0.008 / 0.033 / 0.012 % (tt / ss_cold / ff_hot, 0 uA); trim 0.60-1.64 % at tt over 9 seeds | wake met; trim open (pending: one seed without a DC value after the supply ramp) |
| R7 start-up figure from an .op | `start` and `function` read VOUT from the transient at fixed times (rows `startup`, `function`) | start 1.2012 / 1.2520 / 1.1739 V; function 1.2010 / 1.2504 / 1.1738 V | fixed, met |
| R8 PG drops on every load step | slow falling edge in `ip/ldo_pgood.spice`; `step` prints `pg_low_us` (row `pg_on_step`); the 150 uA overload at ss_cold is not built | pg_low_us 0 at all three corners; undershoot 215 / 203 / 236 mV | fixed, met; overload case open |
| R9 wake settling with UGF below p2 | BOOST (x8 amplifier bias, 5 uA bleeder) until PG; `wake` prints `t_out_us`; `loop` with boost = 1 prints `ugf_hz` | t_out_us 86.6 / 94.5 / 81.7 us (tt / ss_cold / ff_hot, 0 uA; the tapered injection of session 2 made VREFF's 1 % later, so the output's share is counted from a later start); BOOST UGF 27-30 kHz | fixed; BOOST now runs on every wake (PGSEEN cleared while OFF) |
| R10 PG high in brown-out | fail-safe pull-down while VDD < 1.35 V or RDY = 0; `brownout` bench (row `pg_brownout`) | pg_false_us 0 at tt; 119 us ff_hot and 81 us ss_cold at 0 uA | missed (pending) |
| R11 pass device on before the loop has bias | OFF held until RDY; `start` prints `peak_v` (row `startup_peak`); `supply_step` (row `supply_step_peak`) | start peak 1.204 / 1.237 / 1.181 V; supply step peak 1.869 / 1.908 / 1.837 V (tt / ss_cold / ff_hot) | start met; supply step missed (pending) |
| case 1 VDD-good threshold vs untrimmed VREF | trim code into `ldo_pgood`; block bench `benches/blocks/pgood_thresholds.sp` | 1.404-1.409 V falling, 1.456-1.461 V rising at codes 0/8/15 (block bench, schematic, ss_cold and ff_hot; session 2 corrected the taps for VREF_NOM = 0.537 V: with the first cut's 0.6 V the macro tripped at 1.26 V) | fixed; the per-seed check at 1.5 V is open |
| case 2 speed-up ends while VREF settles | hold outlasting VREF's settling, and no kick into VREF at RDY (`ip/ldo_speedup.spice`, session 2); row `wake_residual` | residual -0.008 / -0.033 / -0.012 % (tt / ss_cold / ff_hot) | fixed, met; a wake from standby leaves 0.44-0.52 % (open, plan:review:standby_residual) |
| case 3 wake from standby without BOOST | PG into `ldo_ctrl`, PGSEEN cleared while OFF (session 2); row `wakeup_standby` | 121.9 / 150.5 / 111.7 us at 0 uA (tt / ss_cold / ff_hot) | fixed, met |
| case 4 comparator offset left on VREFF | hold after the comparator ties VREFF to VREF; wake with the trim row's seeds not built | - | open (signoff/pending) |
| case 5 start on a slow supply ramp | static start-up; row `startup_slow` | ngspice stops during the 2 s ramp | open (pending) |
