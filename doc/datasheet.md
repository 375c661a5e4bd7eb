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

## Rows of the specification (locked, signoff/ldo.limits.toml)

| row | figure | corners | min | typ | max | unit | limit | status | netlist | run |
|---|---|---|---|---|---|---|---|---|---|---|
| vout_trimmed | worst \|VOUT - 1.2 V\| / 1.2 V over 0 to 100 uA, 1.5 to 2.2 V and 0 to 70 C, after one trim code chosen at 27 C, 1.8 V and 10 uA for each corner and seed | tt, ss_cold, ff_hot; 10 seeds | no value | no value | no value | % | <= 3 % | not met: no value (1 of 30 runs gave no value: at ss_cold sample 1, the command of bench trim exited with 1: Error: trim: vref moves 0.067% in the 50 us before 0.00075 s: not settled; see build/signoff/ldo/spec/trim/ss_cold_sample_1/command.log) | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| vout_untrimmed | reported, not binding: \|VOUT - 1.2 V\| / 1.2 V at 27 C, 1.8 V, 10 uA with the nominal code 8 | tt, ss_cold, ff_hot; 10 seeds | no value | no value | no value | % | <= 3 % | not met: no value (1 of 30 runs gave no value: at ss_cold sample 1, the command of bench trim exited with 1: Error: trim: vref moves 0.067% in the 50 us before 0.00075 s: not settled; see build/signoff/ldo/spec/trim/ss_cold_sample_1/command.log) | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| function_tt | VOUT read from the transient 400 us after enable, 10 uA load, trim code 8; every block on transistors | tt | 1.1989 | 1.1989 | 1.1989 | V | 1.164 to 1.236 V | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| function | VOUT read from the transient 400 us after enable, 10 uA load, trim code 8, lies within the trim's reach | tt, ss_cold, ff_hot | 1.1671 | 1.1989 | 1.2375 | V | 1.08 to 1.32 V | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| startup | supply ramped from 0 V with EN high and PD low; VOUT read from the transient 300 us after the ramp: the self-biased reference and the loop start and regulate | tt, ss_cold, ff_hot | 1.1673 | 1.1984 | 1.2215 | V | 1.08 to 1.32 V | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| iq | supply current at no load, enabled and settled, averaged over a transient window | tt | 2.2314 | 2.2314 | 2.2314 | uA | <= 3 uA | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| pd_current | supply current with PD high (EN held high too), averaged over a transient window | ff_hot | 1.2061 | - | 1.2061 | nA | <= 100 nA | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| phase_margin | phase margin of the regulation loop at every load from 0 to 100 uA; with the extracted core once it is drawn | tt, ss_cold, ff_hot; iload 0/1e-06/1e-05/0.0001 | 68.987 | 69.208 | 85.973 | deg | >= 45 deg | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| wakeup | from enable, supply present, to VOUT within 2% of its DC value and PG high; with the extracted core once it is drawn | tt, ss_cold, ff_hot; iload 0/0.0001 | 91.098 | 101.22 | 126.89 | us | <= 200 us | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| wakeup_fast | stretch: the same wake-up within 50 us | tt, ss_cold, ff_hot; iload 0/0.0001 | 91.098 | 101.22 | 126.89 | us | <= 50 us | missed (stretch, not binding) | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| ref_settle | from enable to the filtered reference within 1% of its DC value; with the extracted core once it is drawn | tt, ss_cold, ff_hot; iload 0/0.0001 | 69.775 | 69.793 | 86.844 | us | <= 200 us | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| undershoot | VOUT undershoot for a 1 to 100 uA load step with 1 us edges | tt, ss_cold, ff_hot | 189.69 | 199.38 | 218.06 | mV | <= 300 mV | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| psr_1k | stretch: supply rejection at 1 kHz with a 50 uA load | tt, ss_cold, ff_hot | 36.992 | 39.463 | 40.29 | dB | >= 30 dB | met (stretch, not binding) | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| model_wake | the Verilog-A model, fitted from block benches at the same corner, against the transistors on wake-up time | tt, ss_cold, ff_hot | 0.049966 | 1.4564 | 3.0668 | % | <= 15 % | met | model | `signoff run signoff/ldo.toml` at 49fab6a |

## Rows of the project (signoff/ldo.toml)

| row | figure | corners | min | typ | max | unit | limit | status | netlist | run |
|---|---|---|---|---|---|---|---|---|---|---|
| loop_sign | R1: the low-frequency return ratio is negative feedback (1) before any margin is read | tt, ss_cold, ff_hot; iload 0/1e-06/1e-05/0.0001 | 1 | 1 | 1 |  | >= 1 | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| iq_regulating | VOUT at the end of the iq run (no load, code 8) lies in function_tt's band: the current is that of a regulating macro | tt | 1.1989 | 1.1989 | 1.1989 | V | 1.164 to 1.236 V | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| startup_peak | R11: VOUT never above 1.32 V while the supply ramps with EN high | tt, ss_cold, ff_hot | 1.1673 | 1.1989 | 1.2262 | V | <= 1.32 V | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| wake_residual | R6, A7: VOUT 1 ms after the wake from power-down within the speed-up's residual budget of its DC value (the locked wake rows' runs) | tt, ss_cold, ff_hot; iload 0/0.0001 | 0.0024802 | 0.0034748 | 0.036458 | % | <= 0.15 % | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| pg_on_step | R8: PG stays high through an in-spec 1 -> 100 uA load step | tt, ss_cold, ff_hot | 0 | 0 | 0 | us | <= 0 us | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| release_peak | A14, B3: VOUT's peak when 100 uA is released in 1 us to zero load, from a settled zero load | tt, ss_cold, ff_hot | 1.2433 | 1.261 | 1.284 | V | <= 1.32 V | met | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| vreff_leakage | R3: currents into VREFF other than the pseudo-resistor's, as a share of VREF x its conductance | ss_cold, ff_hot | 0.00022528 | - | 0.14143 | % | <= 0.1 % | not met (pending: 0.141 % at ss_cold (limit 0.1 %), measured on the leak bench's stand-ins (VREF at 0.6 V behind 1 MOhm, a PMOS with its well at 1.3 V for the amplifier's input; plan:review:A8_neighbours); with the real neighbours the whole macro's DC solutions give VREFF within 0.036 % of VREF on every trim seed at ss_cold (row vreff_offset_dc, met)) | schematic | `signoff run signoff/ldo.toml` at 49fab6a |
| vreff_offset_dc | R3, A8: the worst \|VREFF / VREF - 1\| over the trim bench's nine DC points (0 and 70 C, 1.5 and 2.2 V, 0 and 100 uA; 27 C nominal), every block on VREFF as in the macro | tt, ss_cold, ff_hot; 10 seeds | no value | no value | no value | % | <= 0.1 % | not met: no value (1 of 30 runs gave no value: at ss_cold sample 1, the command of bench trim exited with 1: Error: trim: vref moves 0.067% in the 50 us before 0.00075 s: not settled; see build/signoff/ldo/spec/trim/ss_cold_sample_1/command.log) | extracted ldo_vref, ldo_ota; schematic ldo_filter, ldo_speedup, ldo_pass, ldo_divider, ldo_pgood, ldo_ctrl | `signoff run signoff/ldo.toml` at 49fab6a |
| filter_corner | ldo_filter: corner frequency of the reference filter (plan budget) | tt, ss_cold, ff_hot | 0.0028743 | 0.1161 | 7.9916 | Hz | <= 10 Hz | met | schematic | `signoff run signoff/ldo.toml` at 49fab6a |
| filter_1k | ldo_filter: attenuation at 1 kHz (plan budget) | tt, ss_cold, ff_hot | 41.608 | 53.801 | 54.367 | dB | >= 40 dB | met | schematic | `signoff run signoff/ldo.toml` at 49fab6a |
| bias_spread | R5: the unit bias current within 50 nA / sqrt(3) .. 50 nA x sqrt(3), so its spread is 3:1 or less | tt, ss_cold, ff_hot | 47.993 | 50.084 | 51.436 | nA | 28.9 to 86.6 nA | met | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_rdy | ldo_vref: ENR rise to RDY (plan budget, part of the 150 us wake at ss_cold) | ss_cold | 53.389 | - | 53.389 | us | <= 30 us | not met (pending: ENR to RDY 53.4 us at ss_cold with the drawn reference (limit 30 us; 47.5 us before this round's larger VBP mirrors for VREF's spread): S rises 15.4 us after ENR and K 20.4 us, VC then drops to 1.07 V and climbs back through the VC-IB loop's slow mode, so VREF is within 3 % only at 52.4 us and the timer can't be cut; a lower VC-IB loop gain (a poly resistor in series with the MOS resistor) or less capacitance on VC is next (doc/failures.md)) | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_sigma | A13: sigma of VREF over 10 mismatch seeds at most 2 % of VREF_NOM = 0.537 V (10.74 mV), so the +-10 % trim spans 4.5 sigma with the amplifier's offset | tt; 10 seeds (sigma) | 0.0075554 | 0.0075554 | 0.0075554 | V | <= 0.01074 V | met | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_trip_margin | B1: RDY falls at least 20 mV of VDD above the reference's headroom (VREF 0.1 % low) | tt, ss_cold, ff_hot | -0.17 | 46.518 | 82.47 | mV | >= 20 mV | not met (pending: RDY's headroom trip lies 82.5 / 46.5 / -0.2 mV above the reference's headroom at ss_cold / tt / ff_hot (limit 20 mV at every corner; -13.9 mV at ff_hot before this round's KB stage): the trip moves about twice as much over the corners as the headroom) | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_trip_margin_seeds | B1: the same margin on the sign-off's mismatch seeds | ss_cold; 10 seeds | 71.638 | - | 101.39 | mV | >= 20 mV | met | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_trip_rise | B1: RDY rises again at or below 1.47 V, so a part at 1.5 V always wakes | tt, ss_cold, ff_hot | 1.3006 | 1.3808 | 1.4578 | V | <= 1.47 V | met | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_trip_rise_seeds | B1: the same rising trip on the sign-off's mismatch seeds | ss_cold; 10 seeds | 1.4189 | - | 1.4832 | V | <= 1.47 V | not met (pending: RDY rises again at 1.419-1.483 V over the ten ss_cold seeds, four above 1.47 V (limit 1.47 V; 1.458 V without mismatch): the rise includes the re-armed timer at the bench's 0.5 mV/us drift, some 16 mV of the 38 mV hysteresis (an estimate from the timing, not measured)) | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_rdy_fall | A2: RDY falls within 5 us of VDD crossing the trip on a 25 mV/us fall | tt, ss_cold, ff_hot | 3.28 | 3.721 | 4.425 | us | <= 5 us | met | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| vref_current | ldo_vref: supply current of the reference, bias and RDY timer (plan budget) | tt | 0.13561 | 0.13561 | 0.13561 | uA | <= 0.2 uA | met | extracted ldo_vref | `signoff run signoff/ldo.toml` at 49fab6a |
| pg_offset_sigma | A4: sigma of the PG comparator's rising trip (FBPG against VREF) over the mismatch seeds, ldo_pgood alone | tt; 10 seeds (sigma) | 1.5939 | 1.5939 | 1.5939 | mV | <= 2 mV | met | schematic | `signoff run signoff/ldo.toml` at 49fab6a |
| vok_offset_sigma | A4: sigma of the VDD-good comparator's rising trip referred to its input (VDD at PG's rise x the code-8 tap ratio), with the tap divider's mismatch, ldo_pgood alone | tt; 10 seeds (sigma) | 1.728 | 1.728 | 1.728 | mV | <= 2 mV | met | schematic | `signoff run signoff/ldo.toml` at 49fab6a |
| ota_offset_sigma | A4: sigma of the error amplifier's input offset with its sinks and mirrors, closed around the pass gate, Cc and divider | tt; 10 seeds (sigma) | 1.2006 | 1.2006 | 1.2006 | mV | <= 2 mV | met | extracted ldo_ota; schematic ldo_pass, ldo_divider | `signoff run signoff/ldo.toml` at 49fab6a |
| ota_margin | A5: the least VDS - VDSAT of the error amplifier's current-carrying devices, both boost states | tt, ss_cold, ff_hot; iload 0/0.0001, boost 0/1 | no value | no value | no value | mV | >= 30 mV | not met: no value (12 of 12 runs gave no value: at tt boost=0 iload=0, ngspice: Error: RHS "abs(@n.xota.xm1.nsg13_hv_pmos[vds][nl]) - @n.xota.xm1.nsg13_hv_pmos[vdss][nl]" invalid, Error: RHS "abs(@n.xota.xm2.nsg13_hv_pmos[vds][nl]) - @n.xota.xm2.nsg13_hv_pmos[vdss][nl]" invalid and 58 more; see build/signoff/ldo/spec/ota/tt_boost_0_iload_0/run.log) (pending: tool: signoff renumbers the devices of an extracted netlist, so the bench's probes of the amplifier's VDS and VDSAT can't be read once ldo_ota is drawn (every run: 'RHS ... invalid'); on the schematic the least margin is 42.8 mV at ff_hot, boost 1, 0 uA, 12 values 42.8-119.4 mV (signoff sim signoff/ldo.toml ota --samples 0 --schematic at 70aef74; limit 30 mV)) | extracted ldo_ota; schematic ldo_pass, ldo_divider | `signoff run signoff/ldo.toml` at 49fab6a |
| model_fit | the speed-up's charge of VREFF in the refpath block bench (bench model_fit, as the model bench fits it) follows the model's law (ldo.va) within 2 % of VREF rms: a block whose charge has another shape is not what the model describes | tt, ss_cold, ff_hot | 1.2942 | 1.4056 | 1.4056 | % | <= 2 % | met | extracted ldo_vref; schematic ldo_filter, ldo_speedup | `signoff run signoff/ldo.toml` at 49fab6a |
| boost_tau | A1, B2: time constant of the boost currents' decay after BOOST falls, long beside the unboosted loop's settling | tt, ss_cold, ff_hot | 116.18 | 121.59 | 134.66 | us | >= 60 us | met | extracted ldo_ota | `signoff run signoff/ldo.toml` at 49fab6a |
