# ldo: 1.2 V nanopower capacitor-less regulator macro (IHP SG13G2)

A 1.2 V, 0-100 uA linear regulator hard macro for a wireless sensor chip, on IHP SG13G2 sg13_hv
devices. It runs from a supercapacitor that a harvester keeps between 1.5 and 2.2 V, over 0 to 70 C.
It aims at 3 uA or less of quiescent current at no load (1.8 V, 27 C, typical corner) and 100 nA or
less in power-down (2.2 V, 70 C, fast corner), and it wakes in a bounded time that its power-good
pin reports, so that firmware need not guess how long to wait. The only output capacitor is a
200 pF cap_cmim inside the macro.

The circuit follows section IV of "On-Chip Solar Energy Harvester and PMU with Cold Start-Up and
Regulated Output Voltage for Biomedical Applications": a feedback-free two-branch MOS reference, a
MOS pseudo-resistor and cap_cmim low-pass filter, a charge-injection speed-up that turns itself off,
a cascoded error amplifier Miller-compensated to the output, and a PMOS pass device with a divider
that holds a minimum current and carries a 4-bit trim.

## Pins

| pin | dir | level | meaning |
|---|---|---|---|
| VDD | supply | 1.5-2.2 V | supercapacitor rail; the only supply |
| VSS | ground | 0 V | |
| VOUT | out | 1.2 V | regulated rail, 0-100 uA; 200 pF cmim inside the macro, no external capacitor |
| EN | in | 0/VDD CMOS | 1: regulate (when PD = 0) |
| PD | in | 0/VDD CMOS | 1: power-down; overrides EN |
| TRIM3..TRIM0 | in | 0/VDD CMOS | binary code; 8 (1000) nominal, 0 lowest and 15 highest VOUT, about 1.43 % a step |
| PG | out | 0/VDD push-pull | 1: VOUT above the power-good threshold; 0 in power-down, standby, wake and brown-out |

The subcircuit is `ldo VDD VSS VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG`. Inputs switch at 0.3-0.7 VDD
and draw no static current at the rails; the trim pins must be held at a rail.

## Modes

| PD | EN | mode | what runs | VOUT | PG |
|---|---|---|---|---|---|
| 1 | x | power-down | nothing; the filtered reference is clamped to VSS and the speed-up armed | pass gate at VDD, VOUT pulled to VSS | 0 |
| 0 | 0 | standby | reference, bias and filter; the speed-up charges the filtered reference and holds it to the raw one | pulled to VSS | 0 |
| 0 | 1 | active | everything | 1.2 V | 1 once VOUT is above its threshold |

Standby figures are the project's own (no locked row): they appear in the table of project rows
below where a run measured them.

## The wake sequence

The wake-up of the specification is from power-down: PD falls and EN rises at one edge, with the
supply present and the filtered reference at 0 V. Its time runs until VOUT is within 2 % of its DC
value and PG is high.

1. PD falls: the reference and its bias start (ENR). The pass device is held off and VOUT
   discharged while the reference is not ready.
2. The reference reports RDY once VREF has settled within 3 %. RDY means "VREF is right now": it
   falls within 5 us whenever the supply drops below the reference's headroom.
3. With RDY high and EN high, the pass device is released and the error amplifier runs with boosted
   bias (and a bleeder of a few uA on VOUT) from the entry to active.
4. The armed speed-up injects charge into the filtered reference until it is within 0.15 % of the
   raw one, then ends by itself (DONE clears the arming) and holds the filtered reference to the
   raw one until some 380 us after the entry to active.
5. PG rises when VOUT passes its threshold (compared against the raw reference); the boost then
   ends as one decaying current, so that the loop's margin holds while it decays and VOUT moves by
   less than 1 % at its end.

A wake from standby (EN rises with PD low) starts at step 3: in standby the reference has reported
RDY and the speed-up has charged the filtered reference and holds it; the wake is boosted in the
same way. A supply brown-out that takes RDY low re-arms the speed-up and
holds the pass device off, so the macro then wakes as from power-down, on its own, and PG reports
the reset of the 1.2 V domain.

## Plots

Each names the run that made it at its foot (`make plots`, tools/plots.py, from the records of one
`signoff run signoff/ldo.toml`: the reference and the error amplifier extracted, the other blocks
schematic).

- Wake from power-down at the three corners, no load: ![wake](plot_wake.png)
- VOUT trimmed against the supply and the load, ten mismatch seeds at tt, 0 and 70 C (the trim
  bench's DC solutions): ![vout](plot_vout.png)
- Loop gain and phase at 0 and 100 uA, tt: ![loop](plot_loop.png)
- Supply rejection against frequency, 50 uA: ![psr](plot_psr.png)
- The drawn core (`make pictures`): ![reference](ldo_vref_layout.png) ![amplifier](ldo_ota_layout.png)
- The supercapacitor's discharge through sleep and wake cycles, Verilog-A model alone
  (`make discharge`, doc/model.md): ![discharge](discharge.png)

## How to read the tables

The tables below are written by `tools/datasheet.py` (`make datasheet`) from the outputs of one
`signoff run signoff/ldo.toml` and from the rows of `signoff/ldo.limits.toml` (the locked rows of
the specification) and `signoff/ldo.toml` (the project's own rows). Min and max are over the three
corners (tt, ss_cold = ss 1.5 V 0 C, ff_hot = ff 2.2 V 70 C), every condition of the row and, where
the row has them, its fixed mismatch seeds; typ is the typical corner (its least margin to the
limit where the row has several conditions or seeds there; "-" where the run gives no value at tt,
or gives only the row's worst value and that lies at another corner). A row named in `signoff/pending` stands
as not met, with its figure and the reason given there. Each row names its netlist: schematic,
extracted (the blocks drawn and extracted) or model (the Verilog-A model), and the run that made it.
