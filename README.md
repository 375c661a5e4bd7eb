# pumice-rail: 1.2 V nanopower capacitor-less regulator macro (IHP SG13G2)

A 1.2 V, 0-100 uA linear regulator hard macro for a wireless sensor chip, on IHP SG13G2 sg13_hv
devices. It runs from a supercapacitor at 1.5-2.2 V, aims at 3 uA or less of quiescent current and
under 100 nA in power-down, and wakes in a bounded time that its power-good pin reports. The slow
reference filter is clamped in power-down and charged on every wake by a speed-up that starts only
once the raw reference is ready and ends by itself once the filtered reference has been held to it;
the loop runs with boosted bias until power-good first rises, and the boost then ends as one
decaying current; power-good compares the output against the raw reference. The design follows
section IV of "On-Chip Solar Energy Harvester and PMU with Cold Start-Up and Regulated Output Voltage
for Biomedical Applications" (two-branch feedback-free reference, MOS pseudo-resistor filter,
charge-injection speed-up, folded-cascode error amplifier, divider holding a minimum current).

Every block is on transistors. The core that the specification names is drawn: the reference
(ldo_vref) and the error amplifier (ldo_ota) are klayout.db scripts (`layout/`), DRC clean and
LVS matched, and the whole regulator's rows run with their extracted netlists; the other six blocks
are simulated from their schematics. The macro has a Verilog-A model fitted from block benches
(`model/`, `doc/model.md`), a pin view for digital simulation (`rtl/`, `doc/pins.md`) and a
datasheet generated from the sign-off's tables (`tools/datasheet.py`, `doc/datasheet.md`). Open items
stand in `signoff/pending`; the rows too long for CI run in `make sweeps`.

```
 VDD 1.5-2.2 V --+----------------+------------------+-----------------------------+
                 |                |                  |                             |
            +----+---+  VREF  +---+----+  VREFF  +---+------+   GATE  +------------+--+
 ENR ------>| vref   +--+---->| filter +---+---->|(-) ota   +---+---->| pass PMOS     +--+--> VOUT 1.2 V
            | + bias +-+|     +--------+   |  +->|(+)  boost |   |     | supply-edge   |  |
            | RDY on | ||     +--------+   |  |  | decay    |   |     | injector,     |  |
            |headroom| || +-->|speed-up+---+  |  +--+---+---+   |     | release boost |  |
            +-+--+---+ || |   +-^----+-+      |  BOOST |  BSTN  = Cc  +---+---+-------+ === 200 pF
              |  | VBN || |    ARM  DONE      |        |  |     +----------+  |  VFALL  | cmim
              |  | VBP || |                   +-FB   divider (rhigh string, 4-bit trim,  |
              |  +-----++-+-------------------+----- MOS minimum-current sink, bleeder) <+
              |        |  +--- raw VREF ------------> pgood (hysteresis, slow fall dropped
              |        |                              while VFALL, VDD-good by trim, enable
              |        |                              blanking) ------------------------> PG
 EN, PD -> ctrl <------+-- (RDY, DONE, PG) -> ENR ENA OFF ARM BOOST, T3..T0, T3B..T0B
 TRIM[3:0] -> ctrl
```

Pins (`ldo`): VDD VSS VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG. Blocks, ports and the changes to the
plan are in `doc/design.md`; one block a file in `ip/`.

## Results

Source: `.ci/run` on a clean clone of commit 49fab6a (2075 s), whose `signoff run
signoff/ldo.toml` prints every row at every corner; the reference (ldo_vref) and the error
amplifier (ldo_ota) simulated from their extracted layouts, the other six blocks from their
schematics. Every row's figure is in `doc/datasheet.md` (written from that run by
`tools/datasheet.py`); rows not met stand in `signoff/pending` with their figures. Its verdict was
FAIL only because `signoff/pending` had not yet been rewritten for it, and for one trim seed; later
commits change the trim bench's handling of the decks that find no DC solution (see below),
documents and the open items.

| figure (row) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| VOUT 400 us after enable, 10 uA (function_tt, function) | 1.1989 V | 1.2375 V | 1.1671 V | 1.164-1.236 V at tt; 1.08-1.32 V |
| VOUT 300 us after the supply ramp (startup) | 1.1984 V | 1.2215 V | 1.1673 V | 1.08-1.32 V |
| quiescent current, no load (iq) | 2.231 uA | - | - | <= 3 uA at tt |
| power-down current (pd_current) | - | - | 1.21 nA | <= 100 nA at ff_hot |
| phase margin at 0 / 1 / 10 / 100 uA (phase_margin) | 69.2 / 75.4 / 83.5 / 85.9 deg | 69.7 / 75.9 / 83.6 / 85.9 deg | 69.0 / 75.0 / 83.4 / 86.0 deg | >= 45 deg |
| wake-up from power-down, 0 / 100 uA (wakeup) | 96.7 / 101.2 us | 122.0 / 126.9 us | 91.1 / 95.5 us | <= 200 us (stretch 50 us) |
| filtered reference within 1 %, 0 / 100 uA (ref_settle) | 69.8 / 69.8 us | 86.6 / 86.6 us | 86.8 / 85.4 us | <= 200 us |
| undershoot 1 -> 100 uA in 1 us (undershoot); PG low (pg_on_step) | 199 mV; 0 us | 190 mV; 0 us | 218 mV; 0 us | <= 300 mV; 0 |
| VOUT peak on a 100 uA release from zero load (release_peak) | 1.261 V | 1.284 V | 1.243 V | <= 1.32 V |
| supply rejection at 1 kHz, 50 uA (psr_1k, stretch) | 39.5 dB | 37.0 dB | 40.3 dB | >= 30 dB |
| trimmed VOUT error (vout_trimmed), 10 seeds a corner | 0.69-1.91 % | 0.99-1.90 % (9 of 10 seeds) | 0.57-1.37 % | <= 3 % (open: one seed) |
| model against transistors on the wake (model_wake) | 1.46 % | 3.07 % | 0.05 % | <= 15 % |

The trim figures are read from the trim bench's logs (`vout_err_pct` of each seed) of that run; tt
seed 4, whose 0 C deck found no DC solution and was read from transients, gave 1.66 % there and
again by hand at 0b97af7 (`signoff sim signoff/ldo.toml trim --corner tt --samples 4`). ss_cold
seed 1 gives no value: its DC decks find no solution, and the transient that stands in at 70 C has
VOUT still moving at its 2.2 V, 100 uA point (`signoff/pending`: vout_trimmed). The supply
rejection is some 37 dB up to a peak of about 45 dB near 700 Hz and falls steeply above 1 kHz, to about 0 dB from 10 kHz to 1 MHz (doc/plot_psr.png): the 200 pF on-chip
output capacitor and the loop's 9 kHz crossover leave high-frequency supply noise to the chip's own
decoupling. Open (`signoff/pending`): ENR to RDY 53.4 us at ss_cold (30 us), RDY's headroom trip
margin at ff_hot (-0.2 mV, 20 mV) and its rising trip on four ss_cold seeds (up to 1.483 V, 1.47 V),
the leak bench's stand-in figure (0.141 %), the amplifier's VDS margin, which signoff can't read on
an extracted netlist (a 'tool:' row; 42.8 mV on the schematic), and CI's 35 minutes. The drawn
blocks alone (`signoff run signoff/ldo_vref.toml`, `signoff/ldo_ota.toml`): DRC clean and LVS
matched, 20 007 um2 and 11 675 um2 (the plan budgets 20 000 um2 for both), every block row met
(SIGNOFF PASS for both once this round's pending rows are gone).

## Commands

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, KLayout's Python module
(`$PYTHON_EXE`), Icarus Verilog, Python 3 with numpy and scipy, pytest, and the sign-off command
`signoff`, which judges every figure against the specification. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that fails stands in `signoff/pending`.

- The main job, the whole regulator at the typical corner, printing its figures: `make typical`
- The tests (measurement, model, pin view and datasheet tests, then `signoff run` on each
  configuration in `signoff/`, then the open items): `make test`; CI runs `.ci/run`, which checks
  the tools, installs the Python packages and runs `make test`.
- The drawn core: `make gds` (build/gds/ldo_vref.gds, ldo_ota.gds); `signoff/ldo_vref.toml` and
  `signoff/ldo_ota.toml` judge each block alone (DRC, LVS, one row, a planted layout fault).
- The pin view against its self-checking bench in Icarus: `make pins`
- The model alone on a supercapacitor through sleep and wake cycles: `make discharge`
- The datasheet from the last `signoff run`: `make datasheet`
- Longer runs, outside CI, whose tables go to `doc/`: `make sweeps` (rows too long for CI) and
  `make crossings` (each block's shortest bench at the crossings of the ranges).

`make divider` regenerates `ip/ldo_divider.spice` from `tools/gen_divider.py`.

## Layout of the repository

- `ip/`: the eight leaf blocks and the top cell `ldo.spice` (hand-written SPICE; the divider is
  generated, and says so).
- `layout/`: the klayout.db scripts of the drawn core (ldo_vref, ldo_ota) and their PNG writers.
- `model/`: the Verilog-A model, its fit and the supercapacitor discharge run; `rtl/`: the pin view.
- `benches/`: ngspice decks of the whole macro; `benches/blocks/`: block benches.
- `pumice/`: the measurement package (settling times, the trim code and its checks, the operating
  point of the settled macro, the loop's margins and poles, supply rejection, the wake benches, the
  model's agreement bench), with tests in `tests/`.
- `signoff/`: the configurations (the whole macro, and each drawn block), the locked limits (an
  exact copy) and the open items; `tools/sweeps/` and `tools/crossings/`: the configurations of the
  longer runs; `tools/datasheet.py`: the datasheet's generator.
- `doc/`: design notes (`design.md`), the review table (`design_review.rst`), design failures
  (`failures.md`), the model (`model.md`), the pin view (`pins.md`), the datasheet and the plots.
