# Review table

The findings of the plan's design review (R1-R11, "Design review of the plan" in the project's
shared documents) and of the second review (cases 1-5, `doc/design_review.rst`), with how each is
shown in this project, the figure and its status. Figures are from the sign-off run named in the
README's results table, on the schematic (no layout yet), unless a block bench is named.

| finding | shown by | figure | status |
|---|---|---|---|
| R1 amplifier inputs wired for positive feedback | `loop` bench: sign of the low-frequency return ratio checked before any margin (row `loop_sign`); FB on INP in `ip/ldo.spice`; planted fault `ota_inputs_swapped` | R1_FIG | R1_STATUS |
| R2 speed-up races the reference; ARM as a pulse | ARM a level set while RDY = 0 (`ip/ldo_ctrl.spice`); `wake` prints `injected_pc` beside `t_ref_us`; `pdpulse` bench: PD pulses of 1, 10, 100 us (row `pd_pulse_return`) | R2_FIG | R2_STATUS |
| R3 leakage into VREFF | `leak` bench (block: filter, speed-up, amplifier input), row `vreff_leakage` at ss_cold and ff_hot; the 20 ms no-drift transient is not built | R3_FIG | R3_STATUS |
| R4 zero-load margin at ss_cold; slew | minimum-current sink mirrored from VBN (`ip/ldo_divider.spice`); `loop` at 0, 100 nA, 1, 10, 100 uA at every corner, normal and BOOST (rows `phase_margin`, `phase_margin_light`, `phase_margin_boost`); prints `ugf_hz`, `p2_hz` | R4_FIG | R4_STATUS |
| R5 feedback-free core can't give a 3:1 bias spread | beta-multiplier bias cell in `ip/ldo_vref.spice`; `vref` bench at the three corners (row `bias_spread`); crossings run once on the block (helper run, schematic): 44.1-54.3 nA, 1.23:1 | R5_FIG | R5_STATUS |
| R6 accuracy budget | `wake` prints `vout_err_1ms_pct` (row `wake_residual`, the speed-up's 0.15 % budget); `trim` (row `vout_trimmed`) | R6_FIG | R6_STATUS |
| R7 start-up figure from an .op | `start` and `function` read VOUT from the transient at fixed times (rows `startup`, `function`) | R7_FIG | R7_STATUS |
| R8 PG drops on every load step | slow falling edge in `ip/ldo_pgood.spice`; `step` prints `pg_low_us` (row `pg_on_step`); the 150 uA overload at ss_cold is not built | R8_FIG | R8_STATUS |
| R9 wake settling with UGF below p2 | BOOST (x8 amplifier bias, 5 uA bleeder) until PG; `wake` prints `t_out_us`; `loop` with boost = 1 prints `ugf_hz` | R9_FIG | R9_STATUS |
| R10 PG high in brown-out | fail-safe pull-down while VDD < 1.35 V or RDY = 0; `brownout` bench (row `pg_brownout`) | R10_FIG | R10_STATUS |
| R11 pass device on before the loop has bias | OFF held until RDY; `start` prints `peak_v` (row `startup_peak`); `supply_step` (row `supply_step_peak`) | R11_FIG | R11_STATUS |
| case 1 VDD-good threshold vs untrimmed VREF | trim code into `ldo_pgood`; block bench `benches/blocks/pgood_thresholds.sp` | 1.40-1.41 V falling, 1.46 V rising at codes 0/8/15, three corners (block bench, schematic) | fixed; the per-seed check at 1.5 V is open |
| case 2 speed-up ends while VREF settles | hold outlasting VREF's settling (`ip/ldo_speedup.spice`); row `wake_residual` | R6_FIG | C2_STATUS |
| case 3 wake from standby without BOOST | PG into `ldo_ctrl`; row `wakeup_standby` | C3_FIG | C3_STATUS |
| case 4 comparator offset left on VREFF | hold after the comparator ties VREFF to VREF; wake with the trim row's seeds not built | - | open (signoff/pending) |
| case 5 start on a slow supply ramp | static start-up; row `startup_slow` | C5_FIG | C5_STATUS |
