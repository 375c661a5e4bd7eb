# The Verilog-A model of the ldo macro

`model/ldo.va` is one module, `ldo_model`, with the macro's pins (VDD VSS VOUT EN PD TRIM3..TRIM0
PG), compiled by OpenVAF (`openvaf model/ldo.va -o build/model/ldo.osdi`) and loaded in ngspice with
`pre_osdi`. It is for system runs of seconds to hours of supercapacitor life, where the transistor
netlist would take days. Its parameters are fitted by `model/fit.py` from block benches of the
transistor netlists at the same corner, never from the whole macro's figures; the bench `model`
(`pumice/model.py`) then holds its wake against the transistors' (row model_wake, 15 %).

## Equations

OpenVAF is continuous-time only, so every event of the circuit is a smooth function of a state:
each state is an internal node whose voltage obeys Cs d x/dt = Cs f(x), Cs = 1 nF. With
lg(x, w) = (1 + tanh(x / w)) / 2:

| part | equation |
|---|---|
| logic | en, pd, t3..t0 = lg(V(pin) / V(VDD) - 0.5, 0.05); enr = 1 - pd; ena = en enr; code = 8 t3 + 4 t2 + 2 t1 + t0 |
| reference | d vr/dt = (enr hdr VREF0 (1 + KLINE (VDD - VDDF)) - vr) / TAU_REF, hdr = lg(VDD - VTRIP, 5 mV) |
| RDY | d xr/dt = (2 enr hdr - xr) / tau, tau = T_RDY / ln 2 rising, 1 us falling; rdy = lg(xr - 1, 0.02): RDY T_RDY after ENR |
| ARM | d xa/dt = (2 ena rdy - xa) / tau, tau = T_HOLD / ln 2 rising, 1 us falling; arm = 1 - lg(xa - 1, 0.02) |
| filter and speed-up | d vf/dt = err / TAU_F + arm rdy SLEW lg(err - E0, 2 VW) lg(err, 0.2 mV) + arm rdy err / T_PULL (1 - lg(abs(err) - 5 mV, 1 mV)) - arm (1 - rdy) vf / 1 us, err = vr - vf |
| BOOST | d pgs/dt = (pg (1 - pgs) - off pgs) / 1 us; d bst/dt = ((1 - off)(1 - pgs) - bst) / tau, tau 1 us up, TAU_BOOST down |
| loop | off = 1 - ena rdy; beta = BETA8 / (1 + TRIM_STEP (code - 8)); e = vf - beta (vo - KLOOP (VDD - VDDF) + RLOAD ip) |
| | d y/dt = (1 - off) sr tanh(wu e / (beta sr)) - off (y + VDEAD) / 1 us - windup; sr = SR (1 + (KBOOST - 1) bst), wu = WU (1 + (KWU - 1) bst) |
| pass device | ip = (1 - off) max(0, min(GP (y - vo), (VDD - vo) / RON)), both smooth |
| VOUT | COUT d vo/dt = ip - iload - vo / RDIV - bst IBLEED lg(vo - 0.1, 0.02) - off GDIS vo |
| PG | cmp = lg(beta vo / vr - th, 0.2 %), th = TH_RISE - (TH_RISE - TH_FALL) pgf; d pgf/dt = (ena rdy cmp - pgf) / tau, tau = T_PGR / ln 2 up, T_PGF / ln 2 down; PG = VDD lg(pgf - 0.5, 0.02) through RPG |
| supply | I(VDD) = ip + IPD + enr ISB + ena (IACT + bst IBOOST) |

The speed-up's law is its circuit's: the comparator pair (25 units on VREF, 1 on VREFF) hands the
injection mirror the share 1 / (1 + exp(-(err - E0) / VW)) of its tail, with E0 = VW ln 25 at the
pair's balance; the injection ends smoothly as the error crosses 0 (the comparator's trip), and
the hold then ties VREFF to VREF until ARM falls. The loop is two poles: the amplifier's integrator
(unity-gain rate wu, slew sr, both raised by BOOST) and the output pole GP / COUT; VDEAD is the gate
swing from OFF's pull-up to the point where the pass device conducts, which the amplifier slews
through before VOUT moves. Line regulation is VREF's KLINE (the loop's own KLOOP is not fitted, 0);
load regulation is RLOAD; the dropout limit is RON with the gate at VSS.

## Parameters and the fit

Fitted by `model/fit.py` at each corner from three block benches that `pumice/model.py` writes
around the transistor netlists (`signoff sim signoff/ldo.toml model --corner C --samples 0`,
schematic; the values below are that run's `model_params.txt`):

- **refpath**: ldo_vref + ldo_filter + ldo_speedup from power-down. VDD ramps in 5 us, ENR (= ENA)
  rises at 40 us, ARM from a stand-in of ldo_ctrl's latch (set at the start, cleared by DONE),
  the top cell's wire loads and the other blocks' gates as capacitors; at 580 us VDD steps up
  0.1 V in 20 us, and from 660 us it falls at 2.5 mV/us to 1.1 V.
- **loop**: ldo_vref (bias, raw VREF and RDY) + ldo_ota + ldo_pass + ldo_divider (code 8) +
  ldo_pgood, the 200 pF output and 10 pF Miller cap_cmim and the top cell's wire loads; a stand-in
  of ldo_ctrl (OFF = not RDY, BOOST = RDY and not PG seen) and of VREFF (VREF from RDY on: the
  speed-up is fitted apart); 0 -> 100 uA in 20 us at 540 us; each supply through its own source.
- **dropout**: ldo_pass with its gate at VSS, 100 uA, operating point.

| parameter | unit | meaning | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|
| VREF0 | V | raw reference at VDDF | 0.5396 | 0.5572 | 0.5252 | refpath: VREF 1 us before the line step |
| KLINE | %/V | VREF's change per volt of VDD | 0.2367 | 0.2418 | 0.2791 | refpath: VREF 80 us after a +0.1 V step, against before |
| TAU_REF | us | VREF's start | 0.8447 | 2.737 | 0.3025 | refpath: ENR to VREF at 90 %, / ln 10 |
| T_RDY | us | ENR to RDY | 35.03 | 42.12 | 36.09 | refpath: ENR's rise to RDY's |
| VTRIP | V | VDD at which RDY falls | 1.324 | 1.399 | 1.241 | refpath: VDD where RDY falls on a 2.5 mV/us fall |
| SLEW | V/ms | VREFF's full injection slope | 47.35 | 35.38 | 60.1 | refpath: least squares on VREFF from RDY to 0.1 % + 5 us |
| E0 | mV | error at half injection | 137.6 | 126.9 | 150.3 | same fit |
| VW | mV | taper's slope factor | 45.24 | 42.35 | 49.52 | same fit |
| SPEEDUP_FIT_PCT | % of VREF | rms misfit of that fit (row model_fit) | 1.353 | 1.296 | 1.338 | same fit |
| T_HOLD | us | RDY to ARM's fall (the hold's end, DONE) | 326.9 | 347.7 | 318.8 | refpath: RDY's rise to ARM's fall (DONE) |
| BETA8 | 1 | VFB / VOUT at code 8 | 0.4499 | 0.4504 | 0.4495 | loop: VREFF / VOUT before the load |
| SR_BOOST | V/ms | output slew in BOOST (SR x KBOOST) | 45.35 | 37.22 | 51.26 | loop: least squares on VOUT from OFF's fall to PG |
| WU_BOOST | krad/s | integrator rate in BOOST (WU x KWU) | 411.1 | 400.9 | 346.2 | same fit |
| GP | uS | pass conductance; p2 = GP / 200 pF | 500.7 | 497.5 | 256.2 | same fit |
| VDEAD | V | gate swing before the pass device conducts | 0.7191 | 0.998 | 0.5553 | same fit |
| KBOOST | 1 | boost factor (= KWU) | 5.935 | 5.896 | 5.919 | loop: amplifier supply current in BOOST / settled |
| RDIV | MOhm | divider and minimum-current sink | 0.7612 | 0.8283 | 0.7017 | loop: VOUT / divider current, settled |
| IBLEED | uA | bleeder at full boost | 6.271 | 5.94 | 6.412 | loop: divider current before PG less VOUT / RDIV |
| TAU_BOOST | us | the boost's decay after PG | 113.4 | 112.6 | 119.1 | loop: bleeder from 50 % to 50 %/e |
| T_PGR | us | PG's rise delay after 95 % | 5.236 | 5.456 | 5.442 | loop: VOUT at 95 % to PG's rise |
| RLOAD | Ohm | load regulation | 7.605 | 3.669 | 7.399 | loop: VOUT 100 us after a 0 -> 100 uA ramp |
| RON | Ohm | pass device fully on | 49.9 | 69.5 | 38.3 | dropout: (VDD - VOUT) / 100 uA, gate at VSS |
| IPD | nA | power-down current | 10.94 | 15.88 | 74.07 | refpath and loop: supply current in the 10 us before ENR |
| ISB | uA | added with the reference on | 0.1354 | 0.125 | 0.1004 | refpath: supply current before the line step, less IPD's share |
| IACT | uA | added while active (amplifier, pass aids, PG) | 0.5428 | 0.5046 | 0.5986 | loop: supply current settled, less the divider's |
| IBOOST | uA | amplifier's extra at full boost | 1.783 | 1.677 | 1.84 | loop: amplifier current before PG less settled |

Not fitted (model constants, ldo.va's defaults): TAU_F = 0.1 s (the filter's C / g; its corner
lies below 10 Hz and plays no part within a wake, since the speed-up charges VREFF on each one),
T_PULL = 5 us, TH_RISE = 0.95 and TH_FALL = 0.92 (ldo_pgood's designed trips), T_PGF = 100 us
(the plan's PG deglitch, shorter than the transistors' deglitch of about 150 us at tt; the model's
PG fall is not compared with the transistors), TRIM_STEP = 1.43 % (the divider's trim law),
COUT = 200 pF, GDIS = 10 uS, KLOOP = 0. The defaults of the fitted parameters in ldo.va are the fit
at tt above.

`tests/test_model_fit.py` (pytest, no ngspice) holds the fit to synthetic responses of the same
equations: each returns its own parameters (a factor of two in SLEW, SR or T_RDY is told apart),
and a record with a missing column, a value that is not a number, time going back, no RDY, no
charge of VREFF or no rise of VOUT fails with an error.

## Agreement with the transistors (row model_wake)

The bench simulates the model's wake and the transistors' wake with the stimulus of
`pumice/wake.py` (sb = 0, 0 A: VDD ramps in 20 us with PD high, PD falls and EN rises at 40 us
through 1 kOhm, 10 ns edges, code 8), each measured by `pumice.wake.measure`: EN's rise to VOUT
within 2 % of its DC value and PG high, both for good. The transistors' record runs 1.0 ms after EN,
through the wake bench's own deck and attempts (pumice/wake.py), its DC values from its last 200 us;
the block benches run beside it. At 0.7 ms, with the drawn reference, VREF was still moving there
(the boost's end steps the bias lines, doc/failures.md), and the bench gave no value.

The sign-off's run, CI 49fab6a (the reference and the amplifier extracted, the rest schematic):

| corner | wake_err_pct (model_wake, at most 15 %) | speedup_fit_pct (model_fit, at most 2 %) |
|---|---|---|
| tt | 1.46 %, met | 1.41 %, met |
| ss_cold | 3.07 %, met | 1.29 %, met |
| ff_hot | 0.05 %, met | 1.34 %, met |

By hand at commit f8fc5ba (`signoff sim signoff/ldo.toml model model_fit --corner tt,ss_cold,ff_hot
--samples 0`, same netlists, before the pass device's changes of this round):
t_wake model / transistors 97.8 / 96.4 us at tt, 125.5 / 121.5 us at ss_cold, 90.6 / 90.8 us at
ff_hot.

The earlier run on the schematic reference (`signoff sim signoff/ldo.toml model --corner C --samples
0` at e92d5e1; one run a corner, blocks, fit, both wakes; 5.1-5.8 minutes of one core each):

| corner | t_wake, model | t_wake, transistors | wake_err_pct (model_wake, at most 15 %) | speedup_fit_pct (model_fit, at most 2 %) |
|---|---|---|---|---|
| tt | 84.44 us | 82.18 us | 2.75 %, met | 1.35 %, met |
| ss_cold | 109.26 us | 103.05 us | 6.03 %, met | 1.30 %, met |
| ff_hot | 78.24 us | 77.51 us | 0.95 %, met | 1.34 %, met |

Where the time goes (pumice.wake.measure on the same records; model / transistors): RDY
35.0 / 33.6 us at tt, 42.1 / 37.2 us at ss_cold, 36.1 / 36.7 us at ff_hot; VREFF within 1 %
65.6 / 60.2 us at tt. At ss_cold most of the 6 % is RDY: the refpath block bench's reference
reaches RDY 42.1 us after ENR, the macro's 37.2 us after EN (its loads on VBN and VREF are the
other blocks' real gates, the bench's a 1 pF and 0.1 pF stand-in). The wake is set by the loop's
start at every corner: RDY, then the amplifier slews the gate through VDEAD (0.56-1.0 V at 37-51
V/ms, 11-27 us) before VOUT moves, then VOUT rises at SR_BOOST; VREFF is within 1 % before VOUT
is within 2 %. The model's VREFF ends 0.06 % above VREF at ss_cold (the injection's 0.2 mV wide
turn-off against the hold's pull; 0.06-0.07 % at the three corners), so its VOUT 1 ms after the
wake is as far off its DC value; the transistors' VREFF ends 0.01-0.02 % below.

Not run: the model against the transistors with mismatch seeds, at loads other than 0, from
standby, or on any figure other than the wake (line and load regulation, currents and the trip
are fitted from the block benches and not compared with the whole macro's benches).

## Supercapacitor discharge (`make discharge`)

`make discharge` (`python3 model/discharge.py --out build/discharge`: the model alone, ldo.va's
defaults, that is the fit at tt, in ngspice at 27 C; 16 s of one core). A 10 mF supercapacitor with
1 uA of leakage at 2.2 V (2.2 MOhm) starts at 2.2 V; each cycle is 1 s in power-down (PD high, EN
low) and 10 ms active (PD low, EN high) with 100 uA drawn from VOUT from 0.3 ms after EN to the
cycle's end, code 8. The run ends at the first cycle whose VOUT falls below 1.164 V under that load.

Compressed schedule: the capacitor in the run is 10 mF / 50 = 200 uF. Every current is the real
one, so the supply falls 50 times faster per cycle (about 4 mV a cycle instead of 0.09 mV, still
quasi-static beside the macro's microsecond dynamics), and the real lifetime and number of cycles are
50 times the run's (so they are known to 50 cycles); the charges, and so the shares, are unchanged.

| result (model, tt fit) | value |
|---|---|
| lifetime | 4898 s (1.36 h) |
| cycles | 4800 |
| supercapacitor when VOUT is lost | 1.328 V: RDY's headroom trip (VTRIP 1.324 V at tt) ends the regulation before the pass device's dropout |
| charge: macro / load / leakage | 0.168 / 4.655 / 3.892 mC |
| share of the charge that the macro itself used | 1.93 % |

The plot is doc/discharge.png: the supercapacitor's voltage and VOUT's lowest value in each
active window.

## The model's fault

`tests/faults/model_filter_cap_halved.patch` leaves out one of the filter's two capacitor plates.
A designer could make that slip while trimming the filter's area. With it, the speed-up charges
VREFF in half the time and its comparator trips later on the steeper ramp, so VREFF's charge no
longer has the shape of the model's law. Run on a copy with the patch applied, `signoff sim
signoff/ldo.toml model --corner tt --samples 0` (schematic) gave:

| | without the fault | with the fault |
|---|---|---|
| SLEW fitted | 47.3 V/ms | 82.2 V/ms |
| speedup_fit_pct (row model_fit, at most 2 %) | 1.35 %, met | 2.48 %, missed: caught |
| t_wake, transistors | 82.18 us | 82.07 us |
| t_wake, model | 84.44 us | 84.24 us |
| wake_err_pct (row model_wake, at most 15 %) | 2.75 %, met | 2.65 %, met: not caught |

The fitted model moves (its speed-up is 1.7 times faster), but the row model_wake can't catch this
fault: the wake is set by the loop's start (RDY, the gate's swing, the output's slew), not by VREFF,
so the transistors' wake does not move either, and model and transistors still agree. The fault is
caught by the project row model_fit, which holds the speed-up's charge in the block bench to the
model's law within 2 % of VREF rms: its [[fault]] entry names spec:model_fit. Its margins are thin
(1.30-1.35 % met without the fault, 2.48 % with it, against 2 %), and the fault was run at tt only
(signoff's faults check reruns the row at every corner); a planted fault that moves
model_wake would need a block that sets the wake (the reference's RDY timer or the amplifier's slew)
and that the block benches see differently from the macro; none was found this round.

With the drawn core (model_fit on its own bench, the refpath block bench alone): with the fault on a
patched copy at 5e03151, `signoff sim signoff/ldo.toml model_fit --corner tt,ss_cold,ff_hot
--samples 0` read 2.58 / 2.30 / 2.48 % (1.40 / 1.28 / 1.34 % without it), and the faults check of
CI 49fab6a caught it (its verdict asked for the fault's pending row to go).
