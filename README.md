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
Open items stand in `signoff/pending`.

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
plan are in `docs/design.md`; one block a file in `ip/`.

## Results

All figures: schematic (nothing is drawn yet), from `signoff sim signoff/ldo.toml BENCH --samples 0`
runs of this session at the three corners (tt: 1.8 V, 27 C; ss_cold: 1.5 V, 0 C; ff_hot: 2.2 V,
70 C), trim code 8, no mismatch. The complete `signoff run` (all rows, mismatch seeds, faults) is
what CI prints; rows not yet met stand in `signoff/pending`.

| figure (row) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| VOUT 400 us after enable, 10 uA (function_tt, function) | 1.2010 V | 1.2504 V | 1.1738 V | 1.164-1.236 V at tt; 1.08-1.32 V |
| VOUT 300 us after a 100 us supply ramp (startup) | 1.2012 V | 1.2520 V | 1.1739 V | 1.08-1.32 V |
| VOUT peak during that ramp (startup_peak, R11) | 1.219 V | 1.273 V | 1.198 V | <= 1.32 V |
| quiescent current, no load (iq) | 1.04 uA | - | - | <= 3 uA at tt |
| power-down current (pd_current) | - | - | 1.06 nA | <= 100 nA at ff_hot |
| phase margin at 0 / 0.1 / 1 / 10 / 100 uA (phase_margin) | 70.4 / 72.7 / no op / 88.0 / 89.1 deg | no op | 72.0 / 73.9 / 81.7 / 88.1 / 89.3 deg | >= 45 deg |
| loop UGF at 0 uA (R4) | 4.08 kHz | no op | 4.15 kHz | |
| output pole p2 at 0 uA (R4) | 38.8 kHz | no op | 24.2 kHz | |
| wake-up from power-down, 0 / 100 uA (wakeup) | 187 / 119 us | no op | 174 / 108 us | <= 200 us |
| filtered reference within 1 %, 0 / 100 uA (ref_settle) | 143 / 145 us | no op | 126 / 129 us | <= 200 us |
| VOUT 1 ms after the wake against DC, 0 uA (wake_residual, R6) | 0.070 % | no op | 0.008 % | <= 0.15 % |
| charge into the filter on wake (R2) | 4.88 pC | no op | 4.30 pC | |
| undershoot, 1 -> 100 uA in 1 us (undershoot) | 215 mV | see CI | 236 mV | <= 300 mV |
| PG low during that step (pg_on_step, R8) | 0 us | see CI | 0 us | 0 |
| supply rejection at 1 kHz, 50 uA (psr_1k, stretch) | 12.9 dB | see CI | 13.1 dB | >= 30 dB |

"no op": the benches that need the settled operating point (pumice.spice) did not reach it at
ss_cold in this session: ngspice fell back to a transient operating point, which the bench refuses
(signoff/pending). Block figures (block benches, schematic, runs by the helpers of this session):
VREF 0.537 V at tt (-2.3 % / +3.0 % at ff_hot / ss_cold), TC 98 ppm/C, line 0.15 %/V, bias current
48.6 nA (1.23:1 over corners and crossings), reference current 0.127 uA, start to RDY 63 / 73 / 61 us;
filter corner 0.12 Hz / 2.9 mHz / 8.0 Hz and 53.8 / 54.4 / 41.6 dB at 1 kHz; leakage into VREFF
0.0025 / 0.032 / 0.0002 % of VREF x g; power-good trips 95.1 % rising, 92.1-92.8 % falling, VDD-good
1.41 V falling at codes 0, 8 and 15.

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
- `docs/`: design notes, the review table (`docs/review.md`), design failures (`docs/failures.md`);
  `doc/design_review.rst`: the second review's cases.
