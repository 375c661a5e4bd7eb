# pumice-rail: 1.2 V nanopower capacitor-less regulator macro (IHP SG13G2)

A 1.2 V, 0-100 uA linear regulator hard macro for a wireless sensor chip, on IHP SG13G2 sg13_hv
devices. It runs from a supercapacitor at 1.5-2.2 V, aims at 3 uA or less of quiescent current and
under 100 nA in power-down, and wakes in a bounded time that its power-good pin reports. The slow
reference filter is clamped in power-down and charged on every wake by a speed-up that starts only
once the raw reference is ready and ends by itself once the filtered reference has been held to it;
the loop runs with boosted bias until power-good first rises; power-good compares the output
against the raw reference. The design follows section IV of "On-Chip Solar Energy Harvester and
PMU with Cold Start-Up and Regulated Output Voltage for Biomedical Applications" (two-branch
feedback-free reference, MOS pseudo-resistor filter, charge-injection speed-up, folded-cascode
error amplifier, divider holding a minimum current).

This is the first cut: every block on transistors (schematic), nothing drawn yet, no model yet.
Open items stand in `signoff/pending`; work built but not yet merged into the macro lies on the
branches `next-vref` (the reference's headroom gate and faster start) and `next-supply-step` (the
pass gate's supply-edge feed-forward).

```
 VDD 1.5-2.2 V --+----------------+------------------+-----------------------------+
                 |                |                  |                             |
            +----+---+  VREF  +---+----+  VREFF  +---+------+   GATE  +------------+--+
 ENR ------>| vref   +--+---->| filter +---+---->|(-) ota   +---+---->| pass PMOS     +--+--> VOUT 1.2 V
            | + bias +-+|     +--------+   |  +->|(+)       |   |     | OFF: gate up, |  |
            +-+--+---+ ||     +--------+   |  |  +--+---+---+   |     | VOUT down     |  |
         RDY  |  | VBN || +-->|speed-up+---+  |  BOOST ENA      = Cc  +-------+-------+ === 200 pF
              |  | VBP || |   +-^----+-+      |                 +----------------------+ cmim
              |  +-----++-+-----+----+--------+--> divider (rhigh string, 4-bit trim,  |
              |        |  |    ARM  DONE      +-FB   MOS minimum-current sink) <--------+
              |        +--+--- raw VREF ------------> pgood (hysteresis, slow fall,
              |                                      VDD-good scaled by trim) --> PG --+
 EN, PD -> ctrl <-----+-----+ (RDY, DONE, PG) -> ENR ENA OFF ARM BOOST, T3..T0, T3B..T0B
 TRIM[3:0] -> ctrl
```

Pins (`ldo`): VDD VSS VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG. Blocks, ports and the changes to the
plan are in `doc/design.md`; one block a file in `ip/`.

## Results

All figures: schematic (nothing is drawn yet), from the session-2 runs of commit "ldo_ctrl: PGSEEN
cleared while OFF": `signoff sim signoff/ldo.toml function start slowstart supply_step iq pd loop
wake step psr brownout pdpulse leak filter vref -j 8 --samples 0` at the three corners (tt: 1.8 V,
27 C; ss_cold: 1.5 V, 0 C; ff_hot: 2.2 V, 70 C), trim code 8, no mismatch; trim figures from the
trim bench with its mismatch seeds in the CI run (`.ci/run` on a clean clone) of commit 83f7a1f. The complete `signoff run`
is what CI prints; rows not yet met stand in `signoff/pending`.

| figure (row) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| VOUT 400 us after enable, 10 uA (function_tt, function) | 1.2008 V | 1.2368 V | 1.1737 V | 1.164-1.236 V at tt; 1.08-1.32 V |
| VOUT 300 us after a 100 us supply ramp (startup) | 1.2008 V | 1.2368 V | 1.1738 V | 1.08-1.32 V |
| VOUT peak during that ramp (startup_peak, R11) | 1.204 V | 1.237 V | 1.181 V | <= 1.32 V |
| quiescent current, no load (iq) | 1.04 uA | - | - | <= 3 uA at tt |
| power-down current (pd_current) | - | - | 1.06 nA | <= 100 nA at ff_hot |
| phase margin at 0 / 0.1 / 1 / 10 / 100 uA (phase_margin) | 70.4 / 72.8 / 81.6 / 88.0 / 89.1 deg | 69.6 / 72.3 / 81.8 / 87.9 / 89.0 deg | 72.1 / 74.0 / 81.8 / 88.1 / 89.3 deg | >= 45 deg |
| phase margin in BOOST at 0 / 100 uA (phase_margin_boost) | 69.6 / 84.6 deg | 68.3 / 83.8 deg | 71.0 / 85.6 deg | >= 45 deg |
| loop UGF / output pole p2 at 0 uA (R4) | 4.09 / 39.1 kHz | 3.82 / 36.9 kHz | 4.15 / 24.4 kHz | |
| wake-up from power-down, 0 / 100 uA (wakeup) | 182.7 / 127.3 us | 202.3 / 146.1 us | 173.0 / 117.3 us | <= 200 us |
| wake-up from standby, 0 / 100 uA (wakeup_standby) | 121.9 / 59.1 us | 150.5 / 79.8 us | 111.7 / 48.9 us | <= 200 us |
| filtered reference within 1 % (ref_settle) | 96.1 us | 107.8 us | 91.3 us | <= 200 us |
| speed-up residual VREFF / VREF - 1, from power-down (R6) | -0.008 % | -0.033 % | -0.012 % | |
| VOUT 1 ms after the wake against DC, 0 uA (wake_residual, R6) | 0.008 % | 0.033 % | 0.012 % | <= 0.15 % |
| charge into the filter on wake (R2) | 4.88 pC | 5.53 pC | 4.29 pC | |
| undershoot / overshoot, 1 <-> 100 uA in 1 us (undershoot) | 215 / 190 mV | 204 / 180 mV | 236 / 207 mV | <= 300 mV |
| PG low during that step (pg_on_step, R8) | 0 us | 0 us | 0 us | 0 |
| VOUT peak after a 1 us supply step 1.5 -> 2.2 V (supply_step_peak, R11) | 1.869 V | 1.908 V | 1.837 V | <= 1.32 V |
| supply rejection at 1 kHz, 50 uA (psr_1k, stretch) | 12.9 dB | 12.4 dB | 13.1 dB | >= 30 dB |
| trimmed VOUT error over 0-70 C, 1.5-2.2 V, 0-100 uA (vout_trimmed), per seed | 0.60-1.64 % (9 of 10 seeds; seed 5 no value) | 0.74-1.82 % (8 of 10; seeds 5, 8 no value) | 0.26-1.56 % (9 of 10; seed 5 no value) | <= 3 % |

DC values: the wake and trim benches read them from the end of settled transients (VREFF's DC
value is VREF's; doc/design.md), the loop and psr benches from operating points solved after the
filter capacitors' series resistor is set to 1 kOhm (doc/failures.md). Block figures (block
benches, schematic, helper runs of session 1 unless stated): VREF 0.537 V at tt (-2.3 % / +3.0 % at
ff_hot / ss_cold), TC 98 ppm/C, line 0.15 %/V, bias current 48.6 nA (1.23:1 over corners and
crossings), reference current 0.127 uA, start to RDY 63 / 73 / 61 us; filter corner 0.12 Hz /
2.9 mHz / 8.0 Hz and 53.8 / 54.4 / 41.6 dB at 1 kHz; leakage into VREFF 0.0025 / 0.032 / 0.0002 %
of VREF x g; power-good trips 95.1 % rising, 91.8-92.6 % falling, VDD-good 1.404-1.409 V falling and
1.456-1.461 V rising at codes 0, 8 and 15 (session 2, with the taps corrected for VREF_NOM 0.537 V).

## Commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and scipy,
pytest, and the sign-off command `signoff`, which judges every figure against the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails
stands in `signoff/pending`.

- The main job, the whole regulator at the typical corner, printing its figures:
  `make typical`
- The tests (measurement tests, then `signoff run` on each configuration in `signoff/`, then the
  open items): `make test`

`make divider` regenerates `ip/ldo_divider.spice` from `tools/gen_divider.py`.

## Layout of the repository

- `ip/`: the eight leaf blocks and the top cell `ldo.spice` (hand-written SPICE; the divider is
  generated, and says so).
- `benches/`: ngspice decks of the whole macro; `benches/blocks/`: block benches.
- `pumice/`: the measurement package (settling times, the trim search, the operating point of the
  settled macro, the loop, supply rejection and wake benches), with tests in `tests/`.
- `signoff/`: the configuration, the locked limits (an exact copy) and the open items.
- `doc/`: design notes, the review table (`doc/design_review.rst`), design failures (`doc/failures.md`);
  `doc/design_review.rst`: the second review's cases.
