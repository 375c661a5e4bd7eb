# Design failures

Each failure met while designing, with its cause and fix. Newest last.

## ldo_divider: the trim multiplexer did not conduct at ss_cold
- Seen: hand run of the amplifier, pass device and divider at mos_ss, 1.5 V, 0 C: FB floated near 0 V
  while VOUT sat at VDD.
- Cause: the first cut chose the FB tap with a 16:1 tree of nmos pass devices on taps at 0.45-0.6 V.
  With the source 0.6 V above the substrate, body effect lifts the threshold of sg13_hv_nmos above
  the 0.9 V of gate drive that a 1.5 V supply leaves.
- Fix: the trim segments moved to the top of the string, near VOUT, each shorted by a pmos with its
  gate at VSS (VSG >= 1.1 V); FB and FBPG are fixed taps. The ratio is now linear in the code.

## ldo_divider: internal nodes t0..t3 were the ports T0..T3
- Seen: FB at 0 V and 1.3 mA in a trim source in a block run of the divider.
- Cause: SPICE names are case-insensitive; the generator named the string's nodes t0..t3.
- Fix: the string's nodes are s0..s3.

## Operating point of the whole macro fails at ss_cold
- Seen: gmin and source stepping failed at mos_ss, 0 C, and ngspice's transient fallback left FB and
  VOUT at unrelated values.
- Cause: the high-ohmic string and the nA-biased amplifier leave nodes with almost no conductance to
  ground while the stepping runs.
- Fix: the benches that need an operating point (loop, psr, wake's DC values, trim) set
  `.option rshunt=1e14`: 10 fA per volt a node, far below the nA currents that they measure. The leak
  bench does not use it.

## ldo_vref: the bias cell's control voltage latched at VDD
- Seen: block transient: VC at VDD and IB at 0.45 uA.
- Cause: with a 10-device pmos chain and a short MOS resistor, the loop VC -> resistor -> IB -> VC
  had a high-current state.
- Fix: a 4-device chain and two l = 20 um triode devices as the resistor.

## ldo_vref: line sensitivity 1.6 %/V, TC +229 ppm/C
- Cause: pmos copies and the 8x device's drain followed VDD; a size ratio of 80 over-compensated the
  threshold's slope.
- Fix: cascodes on the copies and the 8x device, M1 at l = 4 um (0.15 %/V); ratio 13 (98 ppm/C).

## ldo_vref: no start from the zero-current state
- Seen: uic transients at ss_cold and ff_hot stayed at zero current.
- Cause: the start-up injectors' gates, on node S, were lifted by the supply step and held off.
- Fix: always-on long limiters with their gates at VSS, switched by small devices on S. No device
  relies on the supply edge (second review, case 5).

## ldo_vref: RDY early
- Seen: RDY before VREF was within 3 % at tt and ff_hot with a 0.22 pF timer.
- Fix: 1.35 pF. RDY is now late enough at every corner but 61-73 us after ENR, against the 30 us
  budget at ss_cold (open, signoff/pending); on a slow supply ramp it still rises at VDD = 0.75 V.

## ldo_speedup: slow bias start, overshoot, a dip on VREF, a floating mirror drain
- l = 4 um pmos mirrors took 4 us to start: now l = 1 um (internal currents, no ratio to match).
- The comparator let VREFF overshoot 3.3 % at 50 mV/us: the pair is skewed 1.5:1 so it trips
  14 mV early and its delay uses that up.
- Switching the comparator off at ARM's fall kicked VREF by 1 %: it now stops at the start of the
  hold, while VREFF's 10 pF is tied to VREF.
- The injection mirror's drain floated in the hold and was kicked above VDD at ff_hot (+0.18 % on
  VREFF): a pull-up holds it at VDD.

## ldo_pgood: bias never started; comparators oscillated and glitched; hysteresis twice too wide
- The local bias pull-up was gated by the inverted enable: now by ENA.
- The VDD comparator's kickback into its 10 MOhm tap acted as negative feedback: 0.34 pF on the tap.
- The hysteresis switch on the drain side kicked the first stage at each edge: moved to the source.
- The pair sat in moderate inversion (36 mV of hysteresis, not 19): W/L 8/1 and a 1.5:1 step.
- The slow-fall timer was 94 us (its detector trips near 0.3 V): 1.26 pF.
- PG rose at VDD = 0.9 V when VREF collapsed with RDY still high: a VREF-present guard forces the
  VDD check to 'bad' below about 0.4 V.

## The whole macro: no operating point, and transients stopped at the wake's events
- Seen: .op of the whole regulator failed in every state (gmin, source stepping and ngspice's
  transient fallback), and the first transients stopped with 'timestep too small' at the speed-up's
  comparator edge about 150 us into the run.
- Cause: not one block: each of ldo_vref, ldo_speedup and ldo_pgood converged alone, and pairs with
  ldo_pgood did not. The default abstol (1 pA) and charge tolerance are coarse against the fA-level
  currents of the reference filter and the nA-biased latches.
- Fix: abstol = 1e-13 and chgtol = 1e-16 for every run; transient benches power the macro up from
  VDD = 0 (whose operating point is trivial) in power-down, then wake it; the benches that need an
  operating point (loop, psr, wake's DC values, trim) reach it from a settling transient whose last
  point is given as .nodeset (pumice.spice), and fail if ngspice falls back to a transient op.

## Benches: a current-source load pulled a discharged VOUT below VSS
- Seen: VOUT at -0.38 V in power-down with the 10 uA load, and the run stopped when the pass device
  turned on.
- Fix: static loads are resistors (1.2 V / I); the load step adds a current source only once the
  macro regulates.

## ldo_speedup: the hold ended while VREF still moved
- Seen: wake bench at tt (schematic): VREFF left at 0.544 V against VREF's final 0.537 V (+1.3 %),
  VOUT 1 ms after the wake 0.5-1.3 % high.
- Cause: in the whole macro VREF kept moving for about 100 us after RDY; the 48 us hold tied VREFF
  to a VREF that had not settled, then let go (second review, case 2).
- Fix: the hold's timer capacitor is four times larger (190 us). The output does not wait for it.

## ngspice stops at the wake's logic edges
- Seen: settling transients of the trim search stopped with 'timestep too small' at 9-140 us, at
  different edges (RDY's rise, the speed-up's comparator) for different seeds; the same deck passed
  with another maximum step.
- Cause: not found yet: Newton fails at the step floor at a logic edge of the nA-biased gates. Not a
  circuit failure: the waveform up to the stop is smooth.
- Fix for now: the settling and wake runs of pumice retry with a smaller maximum step; the plain
  decks keep theirs, and a stop there leaves the row unmeasured (signoff/pending).

## No operating point of the settled macro below 27 C
- Seen: the loop, psr, wake and trim benches at ss_cold and at 0 C at every corner (schematic):
  from the settling run's voltages as .nodeset, ngspice's first Newton iteration returns NaN on
  every node; gmin stepping, source stepping and the transient fallback then fail. The same deck
  at 27 C converges in 3 s; at 20 C it fails. Not cured by rshunt, gmin or pivot options.
- Cause: rounding at VREFF. The kit's cap_cmim is a subcircuit with 55 mOhm in series with the
  capacitor, so the filter's two capacitors put 36 S on VREFF's row of the matrix, beside the
  pseudo-resistor's 0.2 pS (0 C, ss): double precision keeps the small term only to a few per cent,
  Newton's steps on VREFF grow to tens of mV, the pseudo-resistor's conductance falls further and the
  iteration diverges. ldo_filter alone fails the same way at 0 C; with the caps' series resistor
  removed, the whole macro's operating point converges in 2 s. At 27 C the same rounding pushed
  VREFF 0.7 mV off: the 'known weakness' of the first cut's DC values.
- Fix: before an operating point the benches set those two series resistors to 1 kOhm (pumice.spice,
  OP_SETUP): no DC current flows there, the point is unchanged, and the zero moves from 600 GHz to
  35 MHz. The wake and trim benches read their DC values from settled transients instead
  (doc/design.md, DC values), which the series resistor does not disturb within 1 ms.

## The wake bench inherited the speed-up's residual
- Seen: at tt the wake's DC value of VREFF was 0.5377 V against VREF's 0.5371 V: the operating point
  kept VREFF at the settling run's last value (femtoampere currents below the solver's tolerance), so
  the wake was judged against a DC value that already carried the residual.
- Fix: VREFF's DC value is VREF's and VOUT's is VOUT x VREF / VREFF (doc/design.md); the bench now
  prints the residual itself. First figures with it (before the speed-up fix below): residual
  1.04 % at ss_cold, 0.24 % at tt, 0 C.

## Slow supply ramp: RDY at VDD = 0.44 V, then ngspice stops
- Seen: slowstart (2 s ramp, tt, schematic) stops with 'timestep too small' at 0.493 s, VDD = 0.44 V,
  at every maximum step tried (1 ms, 0.1 ms) and with more Newton iterations a point.
- Cause: the RDY timer's inverter switches there: the timer runs as soon as the bias cell runs, at a
  supply far below the reference's working range, so the whole wake (OFF, the speed-up, DONE) runs
  with sub-threshold gates at 0.44 V. Beyond the simulator's stop, it is a circuit fault: DONE then
  clears ARM while VREF is far from its final value, and VREFF must follow VREF's later rise through
  the filter, whose time constant reaches seconds at ss_cold.
- Fix: open (plan:vref:slow_ramp_rdy): RDY must also wait for the reference's headroom.

## ldo_speedup, ldo_divider: VREF kicked at RDY, and the bias moved when the loop started
- Seen: whole-macro power-up at ss_cold (settle deck, code 8, 10 uA): VREF rose from 0.554 to
  0.61 V within 1 us of RDY and stayed about 20 mV high while the filter charged; VREFF was left
  +1.1 % high at DONE (budget 0.15 %). At tt, VBN rose 10 mV, VBP fell 5 mV and VC of the
  reference rose 18 mV while VOUT came up, and VBN jumped 50 mV when BOOST fell.
- Cause: (1) the comparator pair's wells were on its tail node CS, which jumps at EN and follows
  VREFF up by 0.6 V while injecting; M1's gate-to-well capacitance put that on VREF, a source
  follower loaded by about 1 nA at ss_cold. (2) The filter's pseudo-resistor couples about 20 fF
  from VREFF to VREF, so the 50 mV/us ramp alone held VREF 9 mV high while the comparator compared
  against it; the hold then drains VREFF's 10 pF through VREF's several MOhm, more than 100 us at
  ss_cold. (3) The BOOST bleeder's 400 um2 gate sat on VBN: its channel charge moved when VOUT rose
  and when its source switch opened. The OTA's boost mirrors were not it: on ideal copies of VBN
  and VBP they changed VBN by under 1 mV.
- Fix: pair wells at VDD and gate-grounded cascodes on its drains; the injection is 2.5 x the
  pair's Z-side current, so it tapers from 0.5 uA to 25 nA at the trip, which comes when
  I(M1) = 19 I(M2) with M1 25 units against 19 (9 mV early for the comparator's remaining delay,
  so VREFF starts the hold slightly low, the side the hold corrects fastest). The bleeder hangs on
  a local diode fed from VBN through a PMOS mirror that runs from BOOST.
  VREFF - VREF_final after DONE: +1.14 % -> -0.03 % at ss_cold, +0.004 % -> -0.008 % at tt,
  -0.008 % -> -0.013 % at ff_hot. No added current once settled; 0.17 uA more while BOOST is on.

## ldo_ctrl: a wake with EN tied high could come up without BOOST
- Seen: trim bench, ss process at 27 C, seed 2 (schematic): after power-up with EN high, VOUT rose at
  3.6 mV/us and reached 1.2 V only after 0.6 ms; BOOST stayed low from the first microseconds.
- Cause: the PGSEEN latch was cleared only while ENA = 0. With EN tied high through the supply
  ramp, ENA never was 0, and the latch came up in either state, by mismatch seed; with PGSEEN = 1
  BOOST never ran and the amplifier's normal 50 nA slewed the Miller capacitor.
- Fix: PGSEEN is cleared while OFF = 1 (power-down, standby and until RDY), which holds from the first
  millivolts of any ramp. Same seed: VOUT at 1.22 V and PG high by 200 us.

## ldo_pass: the supply-edge injector lags on 1 and 10 us edges
- Seen: pass_edge block bench and the supply_step bench at tt (schematic): with the replica
  injector, VOUT peaks at 1.53-1.54 V on a 1 us rise from 1.5 to 2.2 V (1.87 V without it) and
  1.39 V on a 10 us rise; 100 us edges stay within 1.15-1.26 V. The same bench with a bench-only
  ideal source of 10.4 pF x dVDD/dt into the gate peaks at 1.22 V: the circuit, not the idea, lags.
- Cause: the replica's node A sits one VSG below VDD; on an edge that VSG must rise from the
  quiescent current Iq to the edge's current, n UT ln(I_peak / Iq), and Cr loses that much swing:
  0.29 V on a 1 us edge (A's VSG went from 0.49 to 0.78 V). Any mirror gives the same lag for the
  same ratio of peak to quiescent output current (7 uA against the budget's tens of nA), whatever
  its Cr, N or widths: wider mirrors (1.56 V), four times Iq (1.50 V, +0.25 uA), a replica 20 %
  larger (1.51 V, and a dip after) and a VOUT clamp driven by the injector's current (1.49-1.54 V:
  its large gate could not be charged in time) were tried and dropped.
- Fix: open. Tracking a 1 us edge within some 50 mV of VSG needs gain between A and the copies'
  gates (a class-AB loop that holds A), at more bias than the 0.1 uA budget allows at nA slew; rows
  supply_step_peak and supply_step_dip at 1 and 10 us stay pending with their figures.

## ldo_pass: a bang-bang release pull-up lifted the gate too far
- Seen: pass_edge at tt: a comparator on VOUT's rise rate that switched a pmos pull-up on GATE cut
  the release peak to 1.33 V, but drove the pass device's VSG to 0.01-0.13 V; VOUT then fell at the
  load's rate (to 1.04 V after a release, to 0.85 V after a 1 us supply rise) while the OTA's 25 nA
  took 100-200 us to bring the gate back.
- Cause: the detector's memory (about 2 us) kept the pull-up on after VOUT had stopped rising; on a
  supply rise it added to the injector's late charge.
- Fix: a one-way Miller boost instead: the detector's current above a threshold, copied x 20 into
  GATE, so its charge follows VOUT's rise; off while BOOST and while the injector drives GATE up (F2).

## ldo_pass: the first release detector did not see a release
- Seen: pass_edge at tt, 0 -> 100 uA -> 0: the pull-up never switched; VOUT crept to 1.42 V over
  10 us at 10-90 mV/us, below the detector's threshold of 0.1 V/us.
- Fix: the detector's bias Id raised to 21 nA and its threshold lowered to 2 Id with Cv = 2 pF
  (threshold 10 mV/us): 1.33 V at tt in the block bench. It still needs VOUT to rise some 60 mV before
  it acts (n UT ln(I / Id) on its diode), so the project row (1.32 V) is not met yet.

## ldo_pass: a VOUT-fall boost referenced to VDD fired on supply rises
- Seen: pass_edge at tt: a pmos-diode detector of falling VOUT (to pull GATE down and recover the
  droop after a supply fall) raised the 1 us supply-rise peak from 1.54 to 1.64 V.
- Cause: its diode sits one VSG below VDD, so a rising VDD looked like a falling VOUT.
- Fix: dropped; a detector referenced to VSS is the way if the falling-edge droop needs one.

## ldo_pass: the injector's quiescent copies shifted VOUT by 8 mV
- Seen: pass_edge at tt: VOUT 1.208 V against 1.200 V without the injector's copies.
- Cause: the two x10 copies (22 nA each) cancel only at equal channel-length modulation; the nmos
  copy sees a VDS of 1.0-1.7 V, the pmos one 0.5-0.7 V, so the sink won by about 2 nA, which the
  OTA's input had to offset.
- Fix: the nmos copy is x9: VOUT 1.197-1.199 V at 1.5 and 1.8 V (the falling edge's pull-down is
  10 % weaker for it).
