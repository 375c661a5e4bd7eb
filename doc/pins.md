# Pin view of the ldo macro (rtl/ldo_pins.sv)

A synthesisable SystemVerilog view of the macro's digital pins for the chip's digital designer: the
modes of the transistor control (ip/ldo_ctrl.spice, with ldo_pgood's PG) and PG's timing, with the
analog state reduced to two flags. It holds no analog value: VOUT's level, the trim law and the
currents are in the datasheet figures and the Verilog-A model (model/ldo.va).

## Ports

| port | dir | meaning |
|---|---|---|
| clk | in | free-running clock of the digital domain, period CLK_NS; every delay counts its periods |
| EN | in | macro pin: 1 = regulate, when PD = 0 |
| PD | in | macro pin: 1 = true power-down, overrides EN |
| TRIM[3:0] | in | macro pin: trim code, 8 nominal; moves VOUT's value only |
| vdd_ok | in | flag, not a pin: 1 while VDD is within 1.5-2.2 V (VDD is analog) |
| vout_low | in | flag, not a pin: 1 while a load transient holds VOUT below PG's falling threshold (92 %) |
| PG | out | macro pin: power good |
| vout_ok | out | flag: 1 while the view says VOUT regulates (within 2 % of its value) |
| trim_q[3:0] | out | TRIM as sampled on clk: the code that sets VOUT's value |

The macro's pins are EN, PD, TRIM3..TRIM0 and PG (architecture, port table); VDD, VSS and VOUT are
analog and appear only as vdd_ok, vout_low and vout_ok. vout_low and trim_q are not in the brief's
first list of ports: vout_low is the stimulus that PG's deglitch needs (a load dip), and trim_q makes
the sampled code visible, so that a bench can see that TRIM reaches the macro and moves no timing.

## Modes

| PD | EN | vdd_ok | mode | PG | vout_ok |
|---|---|---|---|---|---|
| 1 | x | x | power-down | 0 at once | 0 |
| 0 | x | 0 | supply out of range | 0 at once; the reference stops (RDY falls) | 0 |
| 0 | 0 | 1 | standby: the reference runs | 0 at once | 0 |
| 0 | 1 | 1 | active | rises at the end of the wake; deglitched on a dip | 1 from PG's rise, while vout_low = 0 |

- Wake from power-down: PG rises T_WAKE_NS after PD falls (with EN = 1), or after PD falls and EN
  rises at one edge (the specification's locked wake). A return of vdd_ok counts as the end of a
  power-down: the supply-fall path re-arms the speed-up, so the macro wakes as from power-down
  (architecture, A2).
- Wake from standby: PG rises T_WAKE_SB_NS after EN rises, if the reference has run for T_RDY_NS.
  EN before that (a standby shorter than the reference's start) gives the wake from power-down,
  timed from PD's fall, as the transistors do: OFF is held and the speed-up waits until RDY.
- Any PD pulse, vdd_ok fall or EN fall drops PG and vout_ok at once (the asynchronous reset of the
  registers) and restarts the wake that follows.
- In active, after the wake (vout_low is not read before): vout_ok follows vout_low at once. PG stays high through a dip shorter
  than T_PG_FALL_NS, falls no sooner than T_PG_FALL_NS after a longer dip began, and rises again
  T_PG_RISE_NS after vout_low falls.
- TRIM is sampled on every clk edge into trim_q, in every mode; it moves no delay.

## Parameters

| parameter | default | meaning, and the source of the default |
|---|---|---|
| CLK_NS | 1000 | ns, clk period: the view's resolution |
| T_WAKE_NS | 200000 | ns, wake from power-down: the specification's limit (200 us, every corner) |
| T_WAKE_SB_NS | 200000 | ns, wake from standby: no locked row is tighter, so the specification's wake limit (from enable) |
| T_RDY_NS | 30000 | ns, reference start: the locked budget at ss_cold (row vref_rdy, 30 us) |
| T_PG_FALL_NS | 100000 | ns, the shortest deglitch of the macro. ldo_pgood's timer is longer (about 150 us at tt) and varies with the corner, so the macro's PG falls later than the view's. |
| T_PG_RISE_NS | 20000 | ns, pgood's rise delay after VOUT's return: the plan's bound at ss_cold |

The wake and rise defaults are bounds that the transistors beat: the wake from power-down took
91.1-126.9 us at tt, ss_cold and ff_hot (row wakeup, CI 49fab6a, README's results), the wake from
standby 55.3 us at tt (doc/design.md, schematic; row wakeup_standby, now in make sweeps, has no
figure recorded at the other corners), and PG's rise 5.2-5.5 us after 95 % at the three corners
(doc/model.md, fitted T_PGR, loop bench, schematic). T_PG_FALL_NS is a lower bound on the
deglitch, and PG falls later on the chip: ldo_pgood's timer is sized for about 150 us at tt (its
netlist: 0.3 V x 1.26 pF / 2.5 nA). That bound rests on the timer's sizing: no bench of the
project measures the deglitch's length, at tt or over the corners. Every delay is rounded up to
whole clk periods. An output moves on the first clk edge at or after its delay: never early, at
most one clk period late (the inputs are asynchronous to clk). The view needs 0 < T_RDY_NS <
T_WAKE_NS; a simulation stops with $fatal otherwise.

## Bench (rtl/tb_ldo_pins.sv)

`make pins` compiles the view and its bench with Icarus (`iverilog -g2012 -Wall`), runs them with vvp
and fails (non-zero exit) on any failed case; `python3 -m pytest -q tests/test_pins.py` runs
`make pins` and fails if it fails or if Icarus is missing. The bench runs the view with CLK_NS = 1000
and T_WAKE_SB_NS = 60000, distinct from T_WAKE_NS = 200000, so that a swapped wake path shows; the
other parameters are the defaults. It mirrors the mode sequence of benches/blocks/ctrl_modes.sp and
prints one PASS or FAIL line a case:

1. reset: PD = 1 from time 0; every output known at the first clk edge, and at every falling clk
   edge after it to the end of the run;
2. power-down with EN = 1; standby; active from standby (PG at T_WAKE_SB_NS); a 50 us dip (PG held,
   vout_ok low during it); a 150 us dip (PG falls at T_PG_FALL_NS, back T_PG_RISE_NS after it ends;
   TRIM changed inside it); standby again (PG falls at once); active again (TRIM changed inside the
   wake, PG still at T_WAKE_SB_NS); power-down with EN = 1 (PG falls at once); wake (PG at T_WAKE_NS);
3. a PD pulse with PG up and two PD pulses inside a wake (the wake restarts from the last pulse's
   end); a supply fall and its return (a wake as from power-down); the locked wake (PD falls and EN
   rises at one edge); EN 10 us into standby, before the reference is ready (PG at T_WAKE_NS from
   PD's fall); an EN pulse inside a standby wake (the standby wake restarts); a supply fall during a
   dip.

Each PG edge must come once, no earlier than its delay and no later than one clk period after it;
each hold checks that PG and vout_ok did not move. Run at the commit of this file (`make pins`):
31 passed, 0 failed; every wake read 0.5 us over its parameter (200.5 us, 60.5 us; the fall 100.5 us,
the rise 20.5 us), clk's edges lying on the half microseconds and the inputs on whole ones.

The bench was checked against eight planted slips in a copy of the view, each caught (FAIL lines and
exit code 1): the two wake paths swapped, the standby wake one clk late, the wake from power-down one
clk early, no supply-fall path, half the deglitch, vout_ok blind to a dip, trim_q unknown until PG,
and PG unknown in reset.

The view also synthesises in Yosys (`yosys -p "read_verilog -sv -DSYNTHESIS rtl/ldo_pins.sv; synth
-top ldo_pins; stat"`: 133 generic cells, 27 of them flip-flops, at the defaults) and passes
`verilator --lint-only -Wall rtl/ldo_pins.sv`. It has not been through the OpenROAD flow.
