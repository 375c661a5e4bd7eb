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

Source: schematic (nothing is drawn yet). Run: `.ci/run` on a clean clone of commit a37cea6 (the
circuits and benches of this README; later commits change only documents and `signoff/pending`),
whose `signoff run signoff/ldo.toml` prints every row at every corner; figures read from its run
folders while it ran. Where a figure comes from a block bench run by hand this round, the row says
so. The complete verdict is the one that CI prints; rows not met stand in `signoff/pending`.

| figure (row) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| VOUT 400 us after enable, 10 uA (function_tt, function) | 1.1993 V | 1.2376 V | 1.1682 V | 1.164-1.236 V at tt; 1.08-1.32 V |
| VOUT 300 us after a 100 us supply ramp (startup) | 1.1995 V | 1.2376 V | 1.1684 V | 1.08-1.32 V |
| quiescent current, no load (iq); VOUT then (iq_regulating) | 2.25 uA; 1.1993 V | - | - | <= 3 uA at tt |
| power-down current (pd_current) | - | - | 80.9 nA | <= 100 nA at ff_hot |
| phase margin at 0 / 1 / 10 / 100 uA (phase_margin) | 69.8 / 76.0 / 84.0 / 86.4 deg | 70.3 / 76.5 / 84.2 / 86.4 deg | no value / no value / 84.0 / 86.5 deg (operating point not found at light load) | >= 45 deg |
| wake-up from power-down, 0 / 100 uA (wakeup) | 84.7 / 88.6 us | 105.6 / 109.8 us | 80.4 / 84.3 us | <= 200 us (stretch 50 us) |
| undershoot 1 -> 100 uA in 1 us (undershoot); PG low (pg_on_step) | 198 mV; 0 us | see CI | see CI | <= 300 mV; 0 |
| VOUT peak on a 100 uA release from zero load (release_peak) | 1.326 V | see CI | see CI | <= 1.32 V |
| supply rejection at 1 kHz, 50 uA (psr_1k, stretch) | 44.5 dB | see CI | see CI | >= 30 dB |
| trimmed VOUT error (vout_trimmed), seeds with a value | 1.64, 1.00 % (2 of 10) | 2.11, 1.44 % (2 of 10) | 1.12-1.60 % (5 of 10) | <= 3 % |

Block figures, run by hand this round on the blocks as merged (schematic, `signoff sim
signoff/ldo.toml BENCH`): ENR to RDY 43.2 / 36.4 / 37.8 us (ss_cold / tt / ff_hot; limit 30 us at
ss_cold); sigma(VREF) 1.2 % over ten seeds at tt (limit 2 %); VREF 0.5396 V at tt, 173 ppm/C (plan
100); RDY's headroom trip 1.415 / 1.338 / 1.253 V falling, 1.445 / 1.366 / 1.283 V rising, 3.3-3.7 us
fall delay; amplifier offset sigma 1.64 mV over ten seeds; boost decay 110-126 us; supply steps of
100 us within 1.148-1.286 V at every corner, 1 and 10 us not (signoff/pending).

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
