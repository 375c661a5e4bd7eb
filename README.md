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

Source: `.ci/run` on a clean clone of commit 5761da8, whose `signoff run signoff/ldo.toml` prints
every row at every corner; the reference (ldo_vref) and the error amplifier (ldo_ota) simulated
from their extracted layouts, the other six blocks from their schematics. Every row's figure is in
`doc/datasheet.md` (written from that run by `tools/datasheet.py`); rows not met stand in
`signoff/pending` with their figures. That run took 4092 s, not the 30 minutes CI allows
(`plan:ci:time`), and its verdict was FAIL only because `signoff/pending` had not yet been rewritten
for it; later commits change the open items, documents, `make typical`, and the bench of the row
`ota_offset_sigma` (see below).

| figure (row) | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| VOUT 400 us after enable, 10 uA (function_tt, function) | 1.1977 V | 1.2373 V | 1.1658 V | 1.164-1.236 V at tt; 1.08-1.32 V |
| VOUT 300 us after the supply ramp (startup) | 1.1984 V | 1.2327 V | 1.1667 V | 1.08-1.32 V |
| quiescent current, no load (iq) | 2.216 uA | - | - | <= 3 uA at tt |
| power-down current (pd_current) | - | - | 72.2 nA | <= 100 nA at ff_hot |
| phase margin at 0 / 1 / 10 / 100 uA (phase_margin) | 69.3 / 75.5 / 83.6 / 86.0 deg | 69.8 / 76.1 / 83.8 / 86.1 deg | 69.0 / 75.0 / 83.5 / 86.1 deg | >= 45 deg |
| wake-up from power-down, 0 / 100 uA (wakeup) | 89.4 / 93.8 us | 112.9 / 117.6 us | 84.0 / 88.2 us | <= 200 us (stretch 50 us) |
| filtered reference within 1 %, 0 / 100 uA (ref_settle) | 62.8 / 62.8 us | 77.7 / 77.7 us | 82.2 / 81.3 us | <= 200 us |
| undershoot 1 -> 100 uA in 1 us (undershoot); PG low (pg_on_step) | 199 mV; 0 us | 189 mV; 0 us | 218 mV; 0 us | <= 300 mV; 0 |
| VOUT peak on a 100 uA release from zero load (release_peak) | 1.386 V | 1.417 V | 1.370 V | <= 1.32 V (open) |
| supply rejection at 1 kHz, 50 uA (psr_1k, stretch) | 38.1 dB | 36.3 dB | 38.5 dB | >= 30 dB |
| trimmed VOUT error (vout_trimmed), 10 seeds a corner | 1.05-2.09 % | 1.46-2.30 % (5 of 10 seeds; 5 give no value) | 1.00-1.76 % | <= 3 % (open) |
| model against transistors on the wake (model_wake) | no value | no value | no value | <= 15 % (open) |

The trim figures are read from the trim bench's logs of that run (`vout_err_pct` of each seed);
signoff judges the row unmet while any seed gives no value. Five ss_cold seeds, the model bench's
reference block bench and the reference's own rows (RDY's fall 5.97 us at ss_cold, VREF's sigma
11.8 mV, RDY 47.5 us after ENR) show the drawn reference slower and more spread than its schematic:
its layout's wiring on the nA nodes (doc/failures.md, doc/design_review.rst P5). The amplifier's
offset sigma, which that run could not read because its bench probed inner devices that extraction
renames, is 1.15 mV over ten seeds at tt on the extracted amplifier with the probe-free bench
(`signoff sim signoff/ldo.toml ota_vos --corner tt --samples 10` at commit 70aef74;
limit 2 mV). The drawn blocks alone (`signoff run signoff/ldo_vref.toml`, `signoff/ldo_ota.toml`):
DRC clean and LVS matched, 16 820 um2 and 11 675 um2 (the plan budgets 20 000 um2 for both);
ldo_vref's rows met (SIGNOFF PASS); ldo_ota's systematic offset -1.27 to -1.66 mV without boost
against its +-1 mV row (open: this round's larger injector mirrors in ldo_pass moved it).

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
