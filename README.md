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

RESULTS_TABLE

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
