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

## ldo_speedup, ldo_ctrl: a wake from standby left VREFF 0.44-0.52 % high (review A7)
- Seen: wake bench, sb = 1, every corner (schematic): VREFF 0.44-0.52 % above VREF 1 ms after the
  wake and for seconds after; row wake_residual judged only sb = 0.
- Cause: the speed-up ran when PD fell and its hold ended (DONE) in standby; when EN rose, the loop's
  blocks started and VREF moved (+9 mV kick at tt, settling over some 60 us), and VREFF kept the
  standby value through the filter's seconds-long time constant.
- First fix, failed: ARM set in standby and the speed-up held idle there (EN = ARM.RDY.ENA): VREFF
  then was not charged at all in standby (the clamp held it at 0 V until RDY, and nothing charged it
  after), and the wake from standby had to inject from 0 V.
- Fix: ARM is set while ENA = 0 (ldo_ctrl), the speed-up charges VREFF after RDY in standby as before
  and then holds it to VREF for as long as standby lasts, with its hold timer reset while ENA = 0;
  the timer starts at EN, so the hold still ties VREFF to VREF for 380 us after the loop's blocks
  start. wake bench, tt, sb = 1, 0 uA: residual 0.033 % (was 0.52 %). The row covers sb = 0 and 1.

## ldo_pgood: PG pulsed high at a wake from standby
- Seen: wake bench, tt, sb = 1, 0 uA (schematic): PG high for 1.3 us, 5 us after EN, with VOUT at
  0 V; that set PGSEEN in ldo_ctrl, BOOST ended at once, and VOUT slewed up on the normal bias:
  wake 369 us (limit 200).
- Cause: from a wake from standby RDY is already high when ENA rises, so FAIL = NAND(ENA, RDY, VOK)
  falls as soon as VDD-good reads good, while the output comparator's 10 nA first stage is still
  starting from its power-down levels and CMP can read good for a moment.
- Fix: an enable blanking in ldo_pgood (a 5 nA copy charging 0.22 pF from ENA's rise) holds VDD-good
  bad, so PG low and its timer preset, for about 40 us after ENA rises. No wake reaches 95 % that soon.

## Trim bench: a search run per seed, VOUT judged through a correction, records too long for CI
- Seen: CI of the first cut took 66 minutes, the trim bench the largest part (four transients of
  8.8 ms a seed, 30 seeds); its figure was VOUT x VREF / VREFF, not VOUT (review A9, A12).
- Fix: the code is chosen from the one reading at code 8 by the divider's law (the same law the
  search predicted with), with no search run; VOUT is judged as simulated and the corrected value is
  printed as a figure of its own; the 0 C and 70 C checks run side by side, each a power-up and three
  changes of 100 us with 300 us holds. Three transients of 0.6, 1.9 and 1.9 ms a seed.
- Seen on the first run of it (tt, no mismatch): the 100 us supply edge 1.5 -> 2.2 V lifted VOUT to
  1.56 V and the point after it failed the flatness check: the supply-edge weakness (review A3),
  not the bench.

## Run time: the charge tolerance set the time step
- Seen: a wake record at tt took 5825 time points with a maximum step of 0.5 us over 2 ms; the
  maximum step was not what bound it (the function bench took 87 s with 100 ns and 81 s with 0.5 us).
- Cause: the truncation-error control with chgtol = 1e-16 C (set in the first cut with abstol = 1e-13
  to get past the wake's events) shortened the step in flat stretches of the record.
- Fix: chgtol = 1e-15 C for every run. wake bench, tt, 0 uA, sb = 0 (schematic): the same figures to
  four digits (t_wake 185.17 against 185.18 us, residual -0.00696 against -0.00697 %) in 4700 points
  and 105 s, against 5825 and 133 s. reltol = 3e-4 was tried too and stopped at 115 us with
  'timestep too small'.

## The wake missed its limit at ss_cold through BOOST's stepped end (review A1, B2)
- Seen: wake bench, ss_cold, 0 uA (schematic): 202.3 us against 200. PG rose at 180 us and cut the
  5 uA bleeder and 7/8 of the amplifier's bias at once; VOUT overshot to 1.294 V and re-entered its
  2 % band at 242.7 us.
- Cause: a step of the pass current from 5.6 to 0.6 uA needs the gate to move by n UT ln 9 at once,
  and the unboosted amplifier moved it through Cc at its normal slew; a bleeder cut first would have
  left the boosted UGF above the unboosted p2 (24-35 degrees).
- Fix: BOOST ends as one decaying current (ldo_ota, doc/design.md "BOOST and its end"): one gate
  voltage BLI sets the amplifier's extra bias and, through BSTN, the bleeder; when PG is seen it
  rises at a constant rate, so every boost current falls as exp(-t / 150 us). BOOST is also off
  while RDY is low. Wake at ss_cold: 138.6 us at 0 uA (t_out 29.8 us), 143.1 us at 100 uA (t_out
  35.1 us); VOUT at most 0.42 % above its DC value after PG, the last 6 % of the boost ending at once
  350 us after PG (`signoff sim signoff/ldo.toml wake --corner ss_cold --samples 0 --at iload=0
  --at sb=0`, and iload=1e-4; schematic, with the reference's old 72 us start).

## ldo_ota: the folding sinks left triode margin negative once made long
- Seen: block bench ota (tt, schematic): the 4u/32u sinks had VDS - VDSAT = -31 mV.
- Cause: in moderate inversion their VDSAT is 0.16 V, against 0.11 V for the first cut's 1u/4u, and
  the cascode bias diode was sized for the latter.
- Fix: the nmos cascode bias diode 0.5u/30u (was 1u/20u): 54-63 mV of margin at every corner.

## ldo_ota: a larger input pair kicked VREFF at EN
- Seen: wake bench from standby (sb = 1) at tt, schematic, with a 40u x 2u pair for a lower offset:
  VREFF jumped from 0.5370 to 0.5488 V at EN (+2.2 %) and stayed there (0.42 % with the first cut's
  20u x 1u pair, the figure of review A7).
- Cause: at EN the tail and the pair's wells (at TAIL) rise by about 1 V; the gate-to-well
  capacitance puts that charge on VREFF, which nothing restores after a wake from standby.
- Fix: the pair back at 20u x 1u, and its wells at VDD (next note); the offset target is met by
  larger sinks and mirrors instead (sigma 1.72 mV, block bench ota, ten seeds).

## ldo_ota: the decaying boost pulled VREFF after the speed-up's hold had ended
- Seen: wake bench at tt, 0 uA (schematic), first decaying boost: VREFF drifted from VREF by -0.12 %
  between 330 us and 1 ms after EN, so vout_err_1ms_pct rose from 0.008 % to 0.122 %.
- Cause: TAIL falls by n UT ln 4 while the boost decays, over hundreds of us, and with the pair's
  wells at TAIL the gate-to-well capacitance carried that onto VREFF after the speed-up's hold had let
  go. The stepped end of the first cut fell inside the hold, which hid it.
- Fix: the pair's wells at VDD, so the well no longer moves; in a block run with VREFF on 10 pF the
  shift fell from -0.29 to -0.10 mV. Wake at tt: residual -0.017 % from power-down, -0.026 % from
  standby (was 0.42 %).

## ldo_ota: no operating point once the boost had decayed
- Seen: loop bench at tt, 0 uA (schematic): the operating point from the settling run's nodesets
  ended in NaN and the transient fallback, which the bench refuses; the amplifier's block bench, an
  .op closed around the pass device, landed in states with the boost at full current and the sinks
  off, differently at each corner.
- Cause: the decay node BLO had a DC path only through the 0.6 nA current source that charges it (and
  leakage), the boost diodes VBB and BSTN carried femtoamperes, and the local diode VBPL floated once
  its feed was off; two enable switches (VBNL's and the cascode bias's) sat at 0.7-1 V nodes where
  body effect left them nearly off.
- Fix: VBPL is pulled to VDD without BOOST; a detector ends the decay at about 6 % by pulling BLO to
  VDD and VBB, BSTN to VSS; the enable switches moved to the rail side of their mirrors. The block
  bench reads its figures from the end of a 1 ms transient instead of an .op.

## ldo_ota: the decay's end detector cut a boost level held by the loop bench
- Seen: loop bench at tt, boost = 1 (schematic): no operating point (transient fallback refused).
- Cause: the detector watched BLO, which the bench leaves to decay on its own while it holds BLI;
  once BLO had decayed the detector pulled VBB and BSTN to VSS against the held boost currents.
- Fix: the detector's gate is on BLI, the level that the boost devices see (BLO and BLI are one net
  in the product).

## ldo_vref: a shorter RDY timer rose before VREF was within 3 % at ff_hot
- Seen: vref_start by hand at the three corners (schematic): with the 1.35 pF timer cut to meet 30 us
  at ss_cold, RDY came at 19 us at ff_hot while VREF reached 3 % only at 28-31 us.
- Cause: VREF's last per cent is slow. VC and IB form a positive-feedback loop (the bias cell's MOS
  resistor has its gate at VC), and the start-up injectors ran for 6-8 us before S rose, so VC
  overshot to 1.46-1.55 V (final 1.13 V at tt) and came down with a time constant of about 12 us.
  An inverter-threshold timer runs fastest at ff_hot, exactly where VREF settles last.
- Fix: S is pulled up by a strong copy of IB (w = 4u, l = 1u) so that injection ends as soon as the
  cell conducts; the VC injector's strength was chosen between overshoot at ff_hot and a slow
  start at ss_cold; the timer's detector is a PMOS that trips at T = VDD - VSG, longest at ff_hot.
  VREF within 3 % at 12.9 / 19.9 / 28.8 us, RDY at 36 / 31 / 32 us after ENR (ss_cold / tt / ff_hot).
  Still open: 36 us against the 30 us budget at ss_cold, where the cell alone takes 14 us to start.

## ldo_vref: no start at ss_cold with ENR rising with the supply
- Seen: vref_trip block bench at ss_cold (VDD and ENR ramp together to 1.6 V in 10 us): VC stayed at
  77 mV, VBN at 0.79 V, the cell never ran.
- Cause: the VC injector was a stack of six l = 20u PMOS with their wells at VDD. With VC at 0 V the
  lower devices of the stack sit with their sources near 1 V below the well: body effect lifted
  their thresholds above the gate drive, so the stack carried nothing. Four devices in the first cut
  were just enough.
- Fix: one device, w = 0.5u, l = 140u, with its source at VDD (no body effect); it starts at every
  corner on this ramp and in vref_start.

## ldo_vref: the headroom detector's first cuts did not trip or tripped the wrong way
- A replica current source into a PMOS clamp with its gate at VREF (w = 2u, l = 1u) never tripped down
  to VDD = 1.1 V: its node sat at VREF + 0.5 V, below VC, so the replica had more room than the core.
- A comparator between a tap of a narrower replica chain and the same tap of the core chain never
  tripped either: as VDD falls both chains lose current together and keep their order.
- A hysteresis sink as large as the trip sink (2 x 7.5 nA against a 10 nA replica) held the
  detector bad from the start at ff_hot, and at ss_cold gave 100 mV of hysteresis (rise 1.469 V).
- Fix: the clamp w = 0.4u, l = 34u holds the replica's output at about VC + 0.1 V; replica 0.4 IB,
  sink 0.37 of it, hysteresis sink a tenth. Falling 1.424 / 1.352 / 1.277 V, rising 1.458 / 1.385 /
  1.313 V (ss_cold / tt / ff_hot), 24 mV above the 0.3 % headroom at ff_hot, the tightest corner.

## vref bench: VREF printed twice, so its sigma row had no value
- Seen: `signoff sim ... vref --samples 10`: "vref_v was printed 2 times, and a statistic needs one".
- Cause: the deck's `meas` prints its own name, and the echo printed it again.
- Fix: the measure is vref_m; only the echo prints vref_v.

## ldo_vref: sigma(VREF) 5.2 % over the ten mismatch seeds at tt (A13)
- Seen: `signoff sim signoff/ldo.toml vref --corner tt --samples 10` (schematic): VREF 0.514-0.600 V,
  sigma 27.8 mV; IB sigma 12.4 nA (25 %).
- Cause: VC follows the chain's current at about 2.5 mV per per cent (the chain sits in strong
  inversion near its zero-TC point), and that current is a copy of IB. IB's own mismatch is set by
  the single small VBP and VBN diodes (2u/4u, 1u/4u) and their partners, and the VC-to-resistor
  positive feedback of the bias cell amplifies it several times (an .op estimate with 1-sigma gate
  offsets put xmpb, xmnb and xmpc at 8-10 mV of VREF each).
- Fix: each matched device of the bias cell and the core is a composite of independent units of its
  old W/L (3 x 3 units for the VBP and VBN diodes, the 1:1 copy and the chain's source; 2 x 2 for the
  8x device and VREF's diode): sigma 6.45 mV (1.2 %) on the same seeds. The composites keep the
  diodes' W/L, so consumers still mirror with single l = 4u devices: IB as read by a 1u/4u mirror is
  48.2 / 50.3 / 51.7 nA at ss_cold / tt / ff_hot against 45.6 / 48.6 / 51.4 nA before, and VREF at tt
  moved from 0.5371 to 0.5396 V (+0.5 %, within the trim's reach; the divider's taps were not regenerated).

## ldo_vref: RDY 0.3 us before VREF was within 3 % at ff_hot, after the composites
- Seen: vref_start by hand at ff_hot (schematic): VREF within 3 % at 33.5 us after ENR (28.8 us before
  the composites), RDY at 33.3 us.
- Cause: the composite diodes and copies put about 0.4 pF more on VBP and VBN; the slow IB-VC mode is
  slower at ff_hot, and the timer had been sized on the old settling.
- Fix: CT 14u x 14u -> 15u x 15u (about 2.5 us more at ff_hot, 3 us more at ss_cold).

## brownout_slow: the edge count read 2.8 for one fall and one rise
- Seen: `signoff sim signoff/ldo.toml brownout_slow --corner ss_cold` (schematic): rdy_edges = 2.81.
- Cause: RDY's total variation divided by 1.4 V also counted RDY following VDD's drift while high.
- Fix: the count integrates |d(RDY/VDD)/dt|, which is 0 away from an edge.

## ldo_vref: VREF's temperature drift over the plan's budget (open)
- Seen: `signoff sim signoff/ldo.toml vref --corner tt --at temp=0,27,70` (schematic): 0.54063 /
  0.53961 / 0.53410 V, 173 ppm/C over 0-70 C against 100; mostly above 27 C (-128 uV/C).
- Cause: not isolated. The core's sizes are the first cut's (ratio 13, commented 98 ppm/C); the
  composites moved IB by 0.6-6 % and VC with it, and that figure was not re-measured before them.
- Fix: open. The PTAT term n UT ln(S1/Sd) / (n + 1) is the knob; its step also moves VREF_NOM.

## Whole macro: ngspice stops at the RDY edges of the new trip (open)
- Seen (schematic): slowstart at tt (20 ms ramp) stops with 'timestep too small' at 15.06 ms, VDD =
  1.355 V, node vout (the 2 s ramp used to stop at VDD = 0.44 V, where RDY then rose); brownout at
  ss_cold, 0 uA, 50 us fall stops at 420.8 us, about 2 us after RDY falls on the first dip (node pd).
  The same brown-out deck at tt, 100 uA, ran through both dips and both wakes.
- Cause: not found; both stops sit at an edge of the control logic that the trip drives (RDY, OFF
  and the pass device's pull-down), as the open numerics item on logic edges.
- Fix: open.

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

## Benches: ngspice stopped at the pins' nodes
- Seen: after the blocks of this round were merged, every trim run at tt stopped with 'timestep too
  small' at 12 us of the supply ramp (trouble with node TRIM0) or at 40-97 us (node PD), at all
  three maximum steps the bench tries.
- Cause: each pin was driven through 1 kOhm onto a node that carried a gate alone, a few fF; with
  the input inverters' thresholds crossed during the ramp, Newton's iteration failed there at any
  step. A hand run of the same deck with 1 pF on each pin passed.
- Fix: every bench drives EN, PD and TRIM3..0 through 1 kOhm with 1 pF on the pin, the driver's
  output and the wire to the macro (benches/drive.spice, pumice.spice.PIN_LOADS).

## ldo_vref: a 140 um channel drove its node to -4.5 V, and the wake's edges stopped ngspice more often
- Seen: the first whole sign-off run after this round's merge: every trim transient at tt stopped
  with 'timestep too small' (at 12 us of the supply ramp, or at 40-430 us at the wake's events),
  after all three maximum steps. A hand run of the failing deck showed the node between the VC
  injector's limiter (one sg13_hv_pmos of 0.5u x 140u) and its switch at -4.5 V on the ramp.
- Cause: the single 140 um device's model misbehaves there; the composite of seven 20 um devices
  with one gate and one well is the same channel and stays between the rails. The later stops are
  the known ones at the speed-up comparator's and the logic's edges; with this round's blocks they
  came at more step histories (the same deck passed or stopped by maximum step and by chgtol).
- Fix: both 140 um devices of ldo_vref drawn as seven 20 um devices in series.
- The edges remain. Hand runs of the trim bench's power-up at tt with mismatch seeds 1, 2, 4 and 6
  (150 us, maximum step 1 us) stopped at 50-130 us with the blocks of this round, with the blocks
  before it, with chgtol 1e-16, abstol 1e-12, vntol 1e-5, gmin 1e-15 and method = trap alike; with
  maxord = 1 (backward Euler) all passed, in some three times the points. So the command benches try
  two maximum steps and then backward Euler (pumice.spice.tries). The cause inside the
  nA-biased logic is not found (plan:numerics:edges).

## ngspice's stops at the wake's edges: the matrix's pivot floor (plan:numerics:edges, closed)
- Seen: the CI run of 94bc5be: step at tt, 1.5 V stopped at 40.4 us (node pd), the pd pulses at
  810 us, 29 of 30 trim seeds, the step at ss_cold, the supply steps at tt and ss_cold, and the
  planted amplifier fault's function run; all 'timestep too small', each at a fixed time for a fixed
  deck whatever itl4, bypass or the maximum step. With `set ngdebug` ngspice printed
  'non-convergence, node en is nan' at the step at 125 us: the linear solve returned NaN.
- Cause: ngspice's default pivtol of 1e-13 S. The macro has nodes whose whole conductance is fA/V
  (nA-biased gates, the filter's pseudo-resistor) beside the kit's 55 mOhm in series with each
  cap_cmim (0.26 mOhm for the 212 units of the output capacitor): after elimination a diagonal
  below 1e-13 was refused as a zero pivot and the step gave NaN at any size. The same deck passed
  with pivtol = 1e-20, with pivrel = 0.1 and with KLU; with the capacitors' series resistors removed
  (a hand run) it passed too. Backward Euler had passed only because its history differs.
- Fix: pivtol = 1e-20 in the [spice] options of signoff/ldo.toml, which every bench and command
  bench reads. Step at tt (1.8 and 1.5 V), the supply steps and the PD pulses at tt now run through
  (signoff sim ... --corner tt --samples 0: 260, 248 and 568 s).
- Not all: the settling runs of the command benches (EN tied high from the supply ramp) still gave
  NaN at RDY's rise at tt (loop, 3 of 8 loads; trim, seeds 1 and 2), and the NaN moved with any
  change of the deck (rshunt, gmin, the capacitors' series resistors, KLU) rather than going away.
  Each PSP instance of the kit adds seven inner nodes (#gp, #di, #si, #bp, #bi, #bs, #bd) tied by
  its zero-valued series and substrate resistances: some 3400 nodes on stiff branches beside the
  macro's fA-level ones, so the matrix stays ill-conditioned. KLU passed these edges but took four
  times as long on the loop's settling runs, so it is not used. The command benches keep their
  retries (two maximum steps, then backward Euler where a bench has few runs: pumice.spice.tries),
  and a stop that remains leaves its row unmeasured (plan:numerics:edges).

## ldo_vref: the start-up limiters' drains went to -11 V at PD's falling edge
- Seen: with the pivot floor fixed, the step at tt, 1.5 V still stopped at 40.38 us, 0.38 us after
  PD fell; a hand run with every node saved showed SN1 at -10.9 V and SL1..SL4 at -10.8 to -1.6 V in
  turn, a wave down the limiter chain.
- Cause: the two injectors' current limiters (0.5u x 20u PMOS, gates at VSS) sat below one enable
  switch: in power-down their nodes floated near VDD/2 with the channels barely on. When the switch
  closed, the source rose 0.7 V in a few ns and the quasi-static model gave about half of each
  20 um channel's new charge (some 10 fC) to the floating drain, whose own capacitance is about
  1 fF. A 20 um channel fills in some 30 ns, so the real device does not do this, but the model
  does, and the node then stopped the run.
- Fix: each limiter now hangs from VDD with its channel on in every state, and each injector has
  its own short enable switch below it (xsu_en, xsu_ec): PD's edge closes a 0.5 um switch only.

## Benches: a 0/1 behavioural source flips at each Newton iteration
- Seen: the step and brown-out benches integrate v(pg) < VDD/2 as a ternary 0/1 source.
- Cause: at PG's edge such a source flips between Newton iterations. It was not what stopped the
  step bench (that was the pivot floor), but it is the same kind of discontinuity the tool notes
  warn of.
- Fix: both are smooth tanh steps 5 mV (PG) and 1 mV (VOUT) wide.

## ldo_ota layout: first cut failed DRC on thick oxide, small metal and well ties
- Seen: `signoff run signoff/ldo_ota.toml --only drc,lvs` on the first cut of layout/ldo_ota.py:
  LVS matched, DRC failed TGO.e (30), M1.d (81), M2.d/M3.d/M4.d (16), LU.a (16), then NW.e1 (12).
- Cause: each PCell draws its own ThickGateOx, 0.5-0.6 um around its diffusion, so neighbours 1 um
  apart left slivers under TGO.e's 0.86 um; a lone Via1 pad on a gate contact (0.21 x 0.29 um) is
  under M1.d's 0.09 um2, and so were the single via stacks to the tap lines and the shortest Metal4
  lines; the 17 um tall mirror and the 12 um boost devices stood more than 20 um (LU.a) from the only
  well tie, above the row; the well met the tie lines by 0.25 um, not NW.e1's 0.62 um.
- Fix: one ThickGateOx rectangle over each row with its tap lines; gate pads 0.26 x 0.36 um; via
  stacks with 0.3 x 0.5 um pads and Metal4 lines at least 0.8 um long; a second ntap line under
  each PMOS row's gate contacts; the well 0.62 um around each tie line. DRC clean, LVS matched.

## ldo_ota layout: VDD shorted to INP after the channels were tightened
- Seen: LVS "the ports VDD and INP are shorted" once the tracks went from 0.5 to 0.42 um pitch and
  INP took the top track of its channel (to shield it from X1/X2 with VDD).
- Cause: the Metal3 pad of the via stack from the lower ntap line to the VDD line (0.2 x 0.8 um)
  reached down over the channel's top track, which the INP track crosses on its way to its line.
- Fix: the stack's pads are 0.3 x 0.5 um and the PMOS rows stand 0.2 um higher over their channels:
  0.35 um from the pad to the top track. LVS matched again.

## ldo_ota layout: the inputs coupled to the folding nodes through the channel
- Seen: the first extraction (`signoff extract signoff/ldo_ota.toml`) gave 18.3 fF INP-X1, 18.4 fF
  INN-X2 and 16.6 fF INN-X1, from Metal3 tracks 0.3 um apart over some 100 um.
- Cause: the pair's channel listed INP, X1, INN, X2 next to each other.
- Fix: the channel's order is INP, VDD, INN, VBP, X1, TAIL, X2: each input lies between quiet lines.
  When TAIL later got its own Metal4 line (its tail devices now stand in two rows), its track beside
  INN gave 19.4 fF INN-TAIL, the very path by which the pair's wells once kicked VREFF at EN (note
  above); VBP now sits between them. Extracted (`signoff extract signoff/ldo_ota.toml`): INP 23.1 fF
  and INN 20.8 fF to VDD, INN 13.0 fF to VBP, at most 1.7 fF from an input to TAIL, X1 or X2; TAIL
  21.7 / 21.5 fF to X1 / X2, alike on both sides.

## Model bench: the transistors' wake stopped at ss_cold at the wake bench's time step
- Seen: the model bench's transistor wake (pumice/wake.py's deck, record cut to 0.7 ms after EN)
  stopped with 'timestep too small' at 99.0 us at ss_cold with a maximum step of 0.5 us and of
  0.2 us; at tt the 0.5 us run stopped at 72.1 us while 0.2 us ran through (hand runs). The same
  deck with backward Euler (maxord=1) had not finished 0.74 ms after 6 minutes, and trapezoidal
  integration stopped at 76.8 us. A restart from the last point of a first part (every node's
  voltage as .ic, uic) did not hold the state: the reference restarted and the macro woke again.
- Cause: the stops at the wake's logic edges of the whole macro (signoff/pending,
  plan:numerics:edges); the step history at the edge decides whether the run passes.
- Fix: the model bench runs the transistors' wake with a maximum step of 0.1 us, which passes at
  ss_cold (a 150 us hand run, then the bench at all three corners: 82.18 us at tt, as with 0.2 us).
  The bench then takes 5.1-5.8 minutes of one core a corner.

## Model bench: behavioural enables with a 10 ns ramp in time stopped the block benches
- Seen: the refpath and loop block benches stopped with 'timestep too small' at 14.9 us, trouble
  with node enr, when ENR came from a B source v(VDD) min(max((time - 15u)/10n, 0), 1).
- Cause: the source's corner in time is not a breakpoint, so the step that crosses it is cut
  again and again.
- Fix: ENR and ENA come from pwl sources (their corners are breakpoints) that follow the supply's
  own steps.

## Model fit: the speed-up's DONE never seen in the refpath block bench
- Seen: DONE stayed at 0.3 nA-level volts over the whole record; the hold's end could not be read.
- Cause: the bench's ARM latch (the stand-in of ldo_ctrl's, as in speedup_wake.sp) clears ARM as
  soon as DONE rises, and ARM's fall resets the speed-up's latch, so DONE is a pulse of a few ns
  that the saved points miss.
- Fix: T_HOLD is read from ARM's fall.

## Model fit: the power-good threshold read 100.1 % on the boosted ramp
- Seen: the loop bench's comparator output CMP switched with VOUT at 100.1 % of its final value.
- Cause: on a 45 mV/us ramp the 10 nA comparator's delay (several us) lands its switching past the
  end of the ramp; a threshold read there holds the delay too, and a model with a 100.1 % trip
  would never raise PG.
- Fix: TH_RISE and TH_FALL are ldo_pgood's designed 95 % and 92 % (held by its own bench), and
  T_PGR is fitted as the time from VOUT's crossing of 95 % to PG's rise, so it holds the delay.

## Model fit: the supply currents and trip read from transients too early or too fast
- Seen: power-down current of the loop's blocks 95 nA 10 us after the supply ramp; RDY's headroom
  trip 1.244 V at tt on a 25 mV/us fall (1.338 V in the vref_trip bench); KLINE 1 %/V read 40 us
  after the line step; load regulation 83 Ohm read 40 us after a 1 us load step.
- Cause: each reading still held a transient: the ramp's charging current, RDY's 3-4 us fall
  delay (90 mV of VDD at 25 mV/us), the reference's settling after the step, the unboosted loop's
  recovery.
- Fix: the benches spend 35 us in power-down before ENR, fall at 2.5 mV/us (under 10 mV of delay),
  read VREF 80 us after the step and VOUT 100 us after a 20 us load ramp (a 1 us edge stopped
  ngspice at ss_cold at 542.8 us, trouble with node enr).

## Model: the speed-up as tanh of VREFF's error fitted with 1.7 % misfit
- Seen: the first law, d VREFF/dt = SLEW tanh(err / VW), fitted the refpath records with an rms
  misfit of 1.70-1.76 % of VREF at the three corners, VW settling at 0.26-0.35 V (a near-linear
  approach); the model's wake still agreed within 1-3 %.
- Cause: the speed-up's comparator pair (25 units on VREF, 1 on VREFF) hands the injection mirror
  a logistic share of its tail, not a tanh around the trip: full current far from VREF and a taper
  over 3 n UT near E0 = n UT ln 25 above the trip.
- Fix: the law is SLEW lg((err - E0) / 2 VW) lg(err / 1 mV), with a hold pulling VREFF onto VREF
  within 5 mV (without it the model's VREFF crept 0.65 % past VREF, and 0.2 % with a 1 mV wide
  turn-off; 0.06-0.07 % with 0.2 mV); misfit 1.30-1.35 % of VREF at the three corners.

## ldo_vref layout: the first floorplan's wiring doubled RDY's delay
- Seen: the first drawn cut (DRC clean, LVS matched) gave RDY 73.1 us after ENR at tt on the
  extracted netlist against 34.9 us on the schematic (signoff sim signoff/ldo_vref.toml vref
  --corner tt --samples 0, and the same with --schematic).
- Cause: the nA nodes of the timer and the headroom trip carried 107-150 fF of wiring each (T 107,
  TB 118, K 129, KB 144, S 150 fF in build/extracted/ldo_vref.spice), mostly coupling between
  Metal3 tracks 0.25 um apart that ran from the trunks at the left edge to switches at the rows'
  right ends. TB is pulled down by 7.5 nA (118 fF x 1.8 V / 7.5 nA = 28 us) and K is charged by the
  replica's few nA: in a hand run at tt KB held the timer in reset some 12 us longer, T rose
  30 % slower and TB took 25 us to fall.
- Fix: the switches and logic moved to the rows' left ends beside the trunks; 0.4 um between tracks
  and 0.8 um between trunks; VC's trunk at the right edge, where its devices are; K, KB, TB and H on
  short trunks over their own devices. Wiring now T 19.8, TB 12.9, K 10.5, KB 17.7, S 47.9, VC 52.8
  fF; RDY 47.5 / 38.0 / 39.2 us at ss_cold / tt / ff_hot extracted against 41.6 / 34.9 / 36.1 us on
  the schematic (signoff run signoff/ldo_vref.toml, and signoff sim ... vref --schematic).

## ldo_vref layout: the trip's swinging nets coupled onto VREF
- Seen: with the trip bench (benches/blocks/vref_trip.sp) on the extracted netlist at ss_cold, the
  reference's headroom read 1.403 V, the trip itself (margin -0.04 mV; +83 mV on the schematic):
  VREF fell 0.3 % when RDY fell, not when the headroom ran out.
- Cause: VREF's track ran 100 um beside KH4's (11.2 fF) and near K's and H's (2.4 and 5 fF); when
  K falls by 1.4 V, the charge moves VREF, which its 10 nA source restores only slowly.
- Fix: VREF's track lies between VSS's and VDD's in every channel and its trunk between theirs;
  KH4 has its trunk at the right edge. VREF now couples 0.6 fF to K and KH4 (4.1 fF to H, the
  clamp's own source beside its gate); margin 72.9 / 34.8 / -13.9 mV at ss_cold / tt / ff_hot
  extracted against 83.1 / 42.6 / -6.4 mV on the schematic.

## ldo_vref layout: RDY's fall on a fast supply fall is 2 us slower drawn (open)
- Seen: t_fall of the trip bench (VDD falling 25 mV/us; row vref_rdy_fall, at most 5 us) is 5.97 /
  5.22 / 4.87 us at ss_cold / tt / ff_hot on the extracted netlist against 3.47 / 3.06 / 2.91 us on
  the schematic (signoff sim with a vref_trip bench added to signoff/ldo_vref.toml for the run,
  --samples 0, with and without --schematic). Unmet at ss_cold and tt once the extracted core is
  wired into signoff/ldo.toml.
- Cause: node K's wiring (10.5 fF) beside its ~11 fF of devices, discharged by the 7.5 nA sink:
  the extracted netlist with K's wiring capacitors deleted gives 3.37 us at tt (a hand run).
- Attempts: (1) K on a short trunk over its devices, tracks shortened: 129 -> 18 -> 10.5 fF, t_fall
  at tt 7.3 -> 5.2 us (kept). (2) The whole hysteresis sink in one row beside the inverter: 9.5 fF,
  t_fall unchanged, 800 um2 more: reverted. (3) The detector at twice its current (replica, the
  cascode as two units, clamp and sinks at twice their W/L, the same densities): on the schematic
  the trip rose 42 mV at ss_cold (rising 1.488 V, row 1.47 V), since the clamp's doubled gate area
  carried K's swing onto VREF; with the clamp's gate area kept (0.8u x 14u) the trip fell 19-57 mV
  instead (l sets the trip): both reverted, ip/ldo_vref.spice is unchanged.
- Next: a faster K without more gate on VREF, at the schematic's owner: e.g. a second, larger sink
  enabled only near the trip, or KB taken from a small comparator on H rather than from K.

## ldo_vref drawn: VREF's spread over the ten seeds reads 11.8 mV (open)
- Seen: sigma of VREF over the sign-off's 10 seeds at tt is 11.83 mV on the extracted netlist
  against 6.45 mV on the schematic with the same seeds (signoff sim signoff/ldo_vref.toml vref
  --corner tt --samples 10, with and without --schematic); row vref_sigma: at most 10.74 mV.
- Cause: not the layout's physics. The kit's mismatch draws come in the order of the netlist's
  devices, and the extracted netlist numbers them otherwise, so the same seeds give each device
  other draws: both are ten-sample estimates of one spread. Thirty seeds on the extracted netlist
  give 10.5 mV (signoff sim ... --samples 30 --seed 1, seeds 10001-10030), so the schematic's
  6.45 mV was a low draw and the row's margin is not there.
- Fix: open, for the schematic (review A13): the bias cell's current sets most of the spread
  through VC; larger units for its 8:1 pair and mirrors, or less gain from VC to the MOS resistor.

## The amplifier's offset doubled through the pass device's injector (review A4)
- Seen: once the ota block bench ran again with the real ldo_pass (its instance had lost four ports
  when the pass device grew them, and the bench stopped on 'too few parameters' in CI), the offset
  sigma over ten seeds read 3.25 mV (limit 2 mV; signoff sim signoff/ldo.toml ota --corner tt).
- Cause: the supply-edge injector puts two quiescent copies of about 22 nA into GATE, 10 x I(xma)
  up and 9 x I(xmnd) down, that cancel only as well as their mirrors match; xma (4u x 2u) and xmnd
  (2u x 2u) in weak inversion left a few nA of difference, which reaches the amplifier's input as
  I / gm with gm about 1.4 uS.
- Fix: the mirrors at the same W/L on more area: xma 12u x 6u, xmb 120u x 6u, xmnd 8u x 8u, xmnn
  72u x 8u. 2.19 mV with half that area, 1.86 mV now (same bench, schematic).

## Pin view bench: every output read as unknown (Icarus 13)
- Seen: `make pins`, first run: "FAIL no unknown output" at every clk edge, with PG, vout_ok and
  trim_q printed as known 0/1 levels beside it.
- Cause: in Icarus 13, `if ($isunknown(v))` takes its branch although $isunknown(v) prints 0 (a
  four-line test shows it); the view was right, the check was not.
- Fix: the bench tests for unknowns with `(^v) !== 1'bx` (a reduction XOR is X if any bit is X or
  Z); planted X outputs (PG in reset, trim_q until PG) are caught by it.

## The drawn reference settles slower: trim and model benches refuse VREF as not settled
- Seen: CI 5761da8 (reference and amplifier extracted): five of ten trim seeds at ss_cold stop with
  'vref moves 0.05-0.54 % in the 50 us before 0.75 ms: not settled', and the model bench's refpath
  block bench reads VREF moving 0.43 % in the 200 us before 0.74 ms at tt; RDY after ENR 47.5 us at
  ss_cold (43.2 us schematic), RDY's fall 5.97 us (3.47 us schematic); VREF's sigma 11.8 mV.
- Cause: the VC-IB loop of the reference (the MOS resistor's gate at VC) settles its last per cent
  slowly on the schematic already; the drawn block adds 10-20 fF of wiring to each nA node (K, T,
  TB, KB, H; doc/failures.md's layout notes of the reference), which stretches that tail past the
  benches' first readings. On the schematic the same benches read settled values.
- Fix: open. Either the reference's slow tail is cut in the circuit (a lower loop gain between VC
  and the resistor, or a faster start of the VC branch), or the wiring on the nA nodes is cut
  further; the benches' flatness checks stay as they are (a reading of a moving VREF is no DC value).

## ldo_ota drawn: its systematic offset moved past +-1 mV with the pass device's new mirrors
- Seen: signoff run signoff/ldo_ota.toml on main after the merge: ota_vos -1.51 / -1.27 / -1.66 mV
  at tt / ss_cold / ff_hot without boost (limit +-1 mV); -0.33 / -0.51 / +0.07 mV before.
- Cause: the injector's 10:9 copies into GATE were balanced for l = 2 um; at l = 6 and 8 um (chosen
  this round for their matching, P4) their output conductances differ, and some 2 nA of net current
  flows into GATE, which the amplifier's 1.4 uS turns into 1.5 mV of input offset.
- Fix: open: re-centre the ratio (xmnn) for the longer channels; the sigma over seeds is met
  (1.15 mV on the extracted amplifier).

## The amplifier's margin bench can't read the drawn block
- Seen: CI 5761da8: every run of the ota bench: 'RHS abs(@n.xota.xm1.nsg13_hv_pmos[vds]...) invalid'.
- Cause: signoff simulates the drawn block from its extracted netlist, whose devices are renumbered;
  the bench's VDS - VDSAT probes name the schematic's devices.
- Fix: the offset sigma moved to the probe-free bench ota_vos (1.15 mV, met); the margin row stays
  on the probing bench, open with a 'tool:' reason and its schematic figure (42.8 mV least).

## The trim bench cost half of CI; an operating point at another supply did not converge
- Seen: CI 5761da8: the trim bench took 17 158 of 26 940 CPU seconds (30 seeds, three whole-macro
  transients of 0.75-2.2 ms each, with retries). Its points are DC figures, so this round reads them
  from DC solutions: one settling transient a seed, then operating points from its .nodeset. At tt,
  an operating point at 27 C with the load changed converged in 3 s, one at 0 or 70 C in 3-4 s, but
  one at 1.5 V from the 1.8 V .nodeset gave no answer in ten minutes (killed; the same with the
  nodes above 1.25 V shifted by the supply's step).
- Cause: the .nodeset values of the HV nodes tied to VDD sit 0.3-0.4 V from their new solution, and
  the Newton iteration from there does not find it (ngspice then steps gmin and the sources).
- Fix: each check point is the end of a DC sweep of the supply from 1.8 V in 25 mV steps (some 10 s
  for four points); a trim seed now costs 130-240 s (signoff sim signoff/ldo.toml trim --corner
  tt,ss_cold,ff_hot --samples 0 at commit 5e03151).

## The model bench refused the drawn reference's wake as not settled
- Seen: CI 5761da8: model_wake and model_fit gave no value at any corner: 'model: vref moves 0.434 %
  in the 200 us before 0.00074 s: not settled'. The pending note blamed the refpath block bench; the
  message came from the transistors' wake, whose record the bench had cut to 0.7 ms after EN.
- Cause: the drawn reference's slow tail (above) against that short record; the wake bench itself
  records 1.4 ms and read settled values.
- Fix: the record is 1.0 ms after EN, run through the wake bench's own deck and attempts; model_fit
  has a bench of its own (the refpath block bench alone). At commit 5e03151, extracted core:
  model_wake 0.61 / 4.11 / 0.38 %, model_fit 1.40 / 1.28 / 1.34 % at tt / ss_cold / ff_hot; with
  the planted filter fault model_fit reads 2.58 / 2.30 / 2.48 % (signoff sim on a patched copy).

## The power-good comparators' offsets over seeds (review A4)
- Seen: the new bench pgood_vos (ldo_pgood alone, ten seeds at tt): sigma of the PG comparator's
  rising trip 2.36 mV, of the VDD-good comparator's 2.41 mV referred to its input (limit 2 mV). An
  operating point at full supply failed on one seed of the larger devices below: the bench's
  supplies now rise from 0 V.
- Cause: 32 um2 input pairs with 64 / 48 um2 NMOS mirrors; the HV devices' threshold mismatch gives
  about 1.6 mV a pair, and the mirror adds as much again in weak inversion.
- Fix (attempt 1): pairs at 64 um2 each (32u/2u, 16u/4u), mirrors at 144 / 108 um2 (6u/24u, 6u/18u,
  the hysteresis legs at the same lengths): 1.59 and 1.73 mV (same bench).

## ldo_vref: RDY's fall after lost headroom, 4.9-6.0 us drawn (review P5, closed)
- Seen: row vref_rdy_fall (at most 5 us on a 25 mV/us fall) 5.97 / 5.22 / 4.87 us at ss_cold / tt /
  ff_hot on the extracted block (3.47 / 3.06 / 2.91 us schematic); see 'RDY's fall on a fast supply
  fall is 2 us slower drawn' above.
- Cause: two parts. (1) KB came from an inverter on K with its threshold near mid-supply, but while
  the headroom is good K sits only 10-60 mV below VDD at any VDD (replica and clamp in triode, H
  within 10 mV of VDD), so K had to fall some 0.7 V, discharged by the 7.5 nA sink less what the
  clamp still passed; the inverter's two 0.5u x 2u gates were most of K's device capacitance.
  (2) K's wiring: a hand run of the extracted netlist at ss_cold with K's 10.1 fF of wiring capacitors
  deleted gave 1.86 us against 4.73 us.
- Fix: KB is a minimum PMOS on K (source VDD) against a ~15 nA sink from VBN (xh_in 0.3u x 4u), so
  KB rises once K is some 0.55 V (0.65 V at ss_cold) below VDD, and K carries 0.25 um2 of gate
  instead of 2 um2: 2.00 / 1.64 / 1.46 us schematic (with the sink at 0.3u x 8u). The clamp's well moved from H to VDD (H is
  within 10 mV of VDD wherever the trip can be; the trip rose 7 mV) so that the clamp sits in the
  logic's row beside KB's PMOS, and K spans two rows instead of four: K's wiring 10.1 -> 7.9 fF.
  Drawn: 4.48 / 3.79 / 3.35 us at ss_cold / tt / ff_hot (signoff sim signoff/ldo.toml vref_trip
  --corner C --samples 0, extracted); margin 83.0 / 47.0 / -0.1 mV, rising trip 1.459 / 1.382 /
  1.302 V. With the 4 x 4 mirrors (below): 4.43 / 3.72 / 3.28 us; on the ten ss_cold seeds the
  margin is 71.6-101.4 mV and the rising trip 1.419-1.483 V, four seeds above 1.47 V (--samples 10).
- Attempts: a wider KB PMOS (1u and 2u x 0.5u) gained nothing drawn (4.79 / 4.89 us against 4.73 us,
  hand runs): its gate offset its current. KB's sink at 0.3u x 8u (7.5 nA) made RDY 2.6 us later at
  ss_cold (49.5 us; KB falls slowly when K returns at the start); at 0.3u x 2u RDY's fall lost
  0.05 us more than at 4u for 0.4 us less start.
- Left: the hysteresis is 38 mV at ss_cold (1.421 / 1.459 V), so the rising trip has 11 mV to its
  1.47 V row at the nominal corner, and less on seeds (item vref_trip_rise_seeds, open).

## ldo_vref: VREF moving at 0.54-0.74 ms in the whole macro is a kick on the bias lines, not the start (open)
- Seen: CI 5761da8: the model bench's transistors' wake at tt reads VREF moving 0.43 % in the 200 us
  before 0.74 ms (EN at 40 us), and five ss_cold trim seeds read 0.05-0.54 % in the 50 us before 0.75 ms.
- Cause: the reference alone settles early: VREF within 0.05 % of its final value for good 104 / 105 /
  121 us after ENR at tt / ss_cold / ff_hot, extracted (new bench benches/blocks/vref_settle.sp;
  86 / 101 / 105 us on the schematic with a hand run of vref_start.sp to 1.2 ms). In the whole macro
  at tt (signoff sim signoff/ldo.toml wake --corner tt --samples 0, and a hand run of its deck to
  0.6 ms with VBN, VBP and VC saved) VREF is within 0.02 % by 260 us after EN, then dips 0.76 % at
  486 us after EN and recovers with a 17 us time constant: at 474 us the amplifier's boost level
  BLVL steps from 1.25 V to VDD (the decay's end), VBN dips 3.5 mV, VBP rises 2.8 mV and VC falls
  8.5 mV. The model bench's window holds that dip. The kick reaches VREF through the bias cell's
  VC-IB loop: with VC forced +-5 mV (schematic .op at tt) IB moves 1.4 %, and VC moves 0.25 V per
  unit of ln(I) of the chain, so the loop gain is 0.70 and VC's net conductance 28 nS; with the
  measured 17 us mode that puts 0.47 pF on VC. The ss_cold trim seeds were not rerun here.
- Fix: open. The vref_settle bench now prints the reference's share: a 4 fC kick drawn from VBN moves
  VREF 0.13 / 0.10 / 0.13 % and it is back within 0.05 % in 29 / 32 / 31 us (tt / ss_cold / ff_hot,
  extracted, before the 4 x 4 composites). Ways on: the boost's end without a step on the bias lines
  (ldo_ota); less loop gain from VC to the MOS resistor (a poly resistor in series with it, which
  also cuts the loop's share of VREF's spread); the consumers' VBN and VBP from output branches off
  the loop (+50 nA each against the 0.2 uA budget's 64 nA left at tt); less capacitance on VC.

## ldo_vref drawn: VREF's spread over the ten seeds, 11.83 mV (A13, closed)
- Seen: see 'VREF's spread over the ten seeds reads 11.8 mV' above (row vref_sigma, at most 10.74 mV).
- Cause: an .op at tt (schematic) with 1 mV put on each unit's gate in turn, weighted by 1/sqrt(WL)
  of each unit, gave the shares of VREF's spread from threshold mismatch: VBP diode (xmpb) 38 %,
  the chain's source (xmpc) 36 %, VBN diode (xmnb) 13 %, the 1:1 copy (xmpl) 4.5 %, the 8x device
  3.5 %, VREF's diode and the chain 2.7 %, the MOS resistor 1.6 %. The two PMOS on VBP set the
  chain's current against IB, and the VC-IB loop (gain 0.70) multiplies it.
- Fix: the VBP diode, its copy and the chain's source as 4 x 4 units (same unit, same W/L) in two
  rows of A B C C B A over C A B B A C: sigma 7.56 mV extracted over the same ten seeds (signoff sim
  signoff/ldo.toml vref --corner tt --samples 10), 7.45 mV over thirty (--samples 30 --seed 1,
  10.5 mV before). VREF at tt moved from 0.53962 to 0.53905 V.
- Cost: 134 um2 more gate on VBP: the cell starts some 2 us later at ss_cold, VC then comes up from
  further below through the slow mode, and ENR to RDY grew 46.8 -> 53.4 us at ss_cold (38.7 -> 43.6
  at tt, 41.2 -> 44.9 at ff_hot; row vref_rdy, 30 us, missed before and after); VREF within 0.05 %
  137.8 us after ENR at ss_cold (104.8 us before). The block grew from 168.7 x 100.3 to 170.7 x
  115.2 um.

## vref_settle bench: 'timestep too small' on the supply ramp at ff_hot
- Seen: signoff run signoff/ldo_vref.toml with the 4 x 4 mirrors: vref_settle at ff_hot stopped at
  6.2 us (node enr) with a maximum step of 0.5 us.
- Cause: not isolated; the same deck ran with a maximum step of 0.2 us (the trip bench's) and with
  none (the vref bench's), both giving 129.9 us.
- Fix: maximum step 0.2 us.

## ldo_vref: ENR to RDY 53.4 us at ss_cold against 30 us (open)
- Seen: row vref_rdy: 47.5 us drawn at 5761da8, 46.8 us with this round's KB, 53.4 us with the 4 x 4
  mirrors (signoff sim signoff/ldo.toml vref --corner ss_cold --samples 0, extracted).
- Cause (hand run of vref_start.sp to 120 us on the extracted block at ss_cold): the VC injector
  lifts VC to 1.0 V in 5 us, but IB through the MOS resistor then takes until 15.4 us to pull VBP
  (0.5 pF of consumers and some 0.5 pF of mirror gates) far enough for S to rise; K rises at 20.4
  us, so the timer starts there. Once S has ended the injection VC drops to 1.07 V (final 1.19 V)
  while VBP is still high, and comes up only through the 17 us mode of the VC-IB loop: VREF is
  3.8 % low at 40 us and within 3 % for good only at 52.4 us. RDY at 53.4 us is thus only just
  after VREF's 3 %; at ff_hot VREF's overshoot sets the timer's length the same way.
- Fix: open. A shorter timer needs VREF within 3 % in some 20 us at ss_cold and ff_hot alike: the
  VC-IB loop's gain (0.70) or VC's 0.47 pF must come down (both also carry the bias lines' kicks,
  see above), and VBP must be pulled down at the start while S is low and VC is up. Not tried in
  this round.

## ldo_vref: the headroom inverter drew some 0.1 uA in power-down at ff_hot (found, closed by the KB stage)
- Seen: benches/blocks/vref_pd.sp at ff_hot (ff, 2.2 V, 70 C), schematic, by hand: 109.8 nA with the
  block of f015e39, 0.94 nA with this round's KB stage; the macro's pd bench at ff_hot now reads
  1.20 nA (signoff sim signoff/ldo.toml pd --corner ff_hot --samples 0, extracted reference), where
  the datasheet of 5761da8 gives 72.2 nA (limit 100 nA).
- Cause: in power-down the replica, the clamp and the sinks are all off, and K floats between the
  replica's and the sinks' leakage; at ff_hot it sat near mid-supply, where the old CMOS inverter on
  K conducted through both devices.
- Fix: KB's pull-down is now a sink from VBN, which is at VSS in power-down: a K at any level draws
  nothing.

## ldo_pass: the injector's 10:9 copies left 2 nA in GATE at the longer channels (ota_vos)
- Seen: signoff run signoff/ldo_ota.toml: ota_vos -1.51 / -1.27 / -1.66 mV at tt / ss_cold / ff_hot
  without boost (limit +-1 mV). The block bench's operating currents (ota_vos, hand run, schematic
  pass device): xmb 20.86 nA up, xmnn 18.90 nA down at tt; xmb / xma = 10.0 but xmnn / xmnd = 9.1.
- Cause: the 9:10 ratio made up for the nmos copy's larger VDS at l = 2 um; at l = 8 um its output
  conductance is small and the copy carries its W/L share, 9 x, so about 2 nA flowed into GATE.
- Fix: both copies are ten fingers of their diode's geometry (xmb 10 x 12u/6u, xmnn 10 x 8u/8u):
  0.14 / 0.07 / 0.23 mV without boost and 0.03 / 0.02 / 0.05 mV boosted (signoff run
  signoff/ldo_ota.toml, extracted amplifier); offset sigma 1.19 mV over the ten seeds at tt
  (signoff sim signoff/ldo.toml ota_vos --corner tt --samples 10; limit 2 mV).

## ldo_pass: F2 stuck high at rest, so the release boost never ran (release_peak 1.386 V)
- Seen: pass_edge at tt (100 uA released to zero load): the boost's detector node V sat at 0 V
  before and after the release, F2 read 1.76 V at rest (ota_vos bench, operating point at tt and
  ff_hot), the current into GATE from the pass cell never exceeded 2 nA, and VOUT peaked at 1.40 V,
  as with no boost at all. The release peak had moved from 1.326 to 1.386 V at tt in the same
  round as the injector's mirrors grew.
- Cause: F2 compares a 1 x copy of I(xma) (pmos) against a 2 x copy of I(xms) (nmos); the diodes
  went to l = 6 and 8 um, the copies stayed at l = 2 um, and in weak inversion a copy at another
  length does not carry its W/L share: the nmos 4u/2u copy carried 1.0 x, not 2 x, so the pmos
  copy won and F2 (which shorts the detector's diode while the injector lifts GATE) stayed high.
  VFALL's pair (xfp, xfn) was off by the same factor but in its safe direction (F high).
- Fix: the four copies at their diodes' lengths (xgp 6u/6u, xgn 8u/8u, xfp 12u/6u, xfn 4u/8u; the
  ratios 1 : 2 and 2 : 1 kept). F2 low at rest; the release peak in pass_edge at tt 1.332 V.
  Tried after it, pass_edge at tt: a replica limiter of the pull-up (a 1/10 copy of the pass device
  with its gate at GATE) in series with a 2 to 5 x stronger pull-up: 1.34-1.36 V, as the limiter's
  drop cuts the pull-up's VSG; a 5 x stronger pull-up alone: 1.346 V and VOUT sagging to 1.05 V
  after it; Cv 1 pF with x40 and the limiter: 1.362 V; a matched-width diode (1 um, x20 of
  1 um fingers): 1.328 V, with a deeper sag (1.145 V). The detector's diode must rise
  n UT ln(Cv dVOUT/dt / Id), some 0.1 V of VOUT's rise, before the boost is at full current; that
  floor, not the pull-up's strength, sets the peak.

## ldo_pass: the release boost acted only after VOUT had risen 0.1 V (release_peak 1.327-1.358 V)
- Seen: with F2 fixed, signoff sim signoff/ldo.toml step (schematic): release peak 1.327 / 1.358 /
  1.310 V at tt / ss_cold / ff_hot (limit 1.32 V). In pass_edge at tt the boost's current into GATE
  peaked at 0.85 uA, 1.5 us after the release, when VOUT was already 0.12 V up.
- Cause: Cv's current went into a plain nmos diode at V, whose voltage must rise n UT ln(I / Id)
  before it carries I; V follows VOUT through Cv, so VOUT had to climb that far (about 0.1 V for
  1 uA from 21 nA) before the boost was at full current. A stronger pull-up (x100) did not lower the
  peak (1.346 V) and lifted the gate to VDD after it (VOUT sagged to 1.05 V).
- Fix: a flipped voltage follower holds V: xvf (gate at VBN) carries Id, and the shunt xvd takes Cv's
  current with its gate Y, a node of a few fF, moving the log step instead of V. First try, threshold
  2 Id: pass_edge at tt, the 100 uA load step pulled VOUT to 0.19 V (0.95 V before), at ss_cold to
  0.005 V, and the boost's current reached 9-16 uA: the fast detector seemingly fired on VOUT's
  climb back while the loop was still recovering, and lifted the gate while the load needed it
  (not traced node by node). Threshold 6 Id (xvl x3):
  pass_edge at tt, step 0.946 V as before, release peak 1.276 V and no sag below 1.185 V; 12 Id:
  1.298 V. In the macro (signoff sim signoff/ldo.toml step, schematic): release peak 1.263 / 1.286 V
  at tt / ss_cold, VOUT's lowest after it 1.200 / 1.239 V (its set point), overshoot after the
  1 -> 100 -> 1 uA step 53 / 44 mV (was 122 / 115 mV), undershoot 199 / 189 mV unchanged.
  Supply steps at tt (signoff sim tools/sweeps/sweeps.toml supply_step --corner tt, schematic):
  the 1 us edge peaks at 1.369 V (1.618 V before), the 10 us edge at 1.283 V (1.359 V); dips
  0.859 / 1.011 / 1.194 V at 1 / 10 / 100 us (0.857 / 1.030 / 1.194 V before): the 1 us dip and the
  10 us dip stay under 1.08 V.

## Power-down current 72 nA at ff_hot: the reference's headroom node K floats at mid-rail
- Seen: signoff sim signoff/ldo.toml pd --corner ff_hot: 72.2 nA (limit 100 nA; 1.06 nA two rounds
  before). A hand copy of the deck with a 0 V source in each block's VDD: ldo_vref 71.0 nA
  (extracted), every other block under 1 nA (ldo_pass 0.84 nA). With the schematic reference:
  ldo_vref 79.7 nA, of which 73.2 nA in xh_ip, the pmos of the inverter K -> KB, with K at 0.523 V
  (H at 0.523 V, VBN at VSS, ENB high).
- Cause: in power-down nothing holds K (xh_n is off with VBN at VSS; xh_k and its source H float),
  so K settles near mid-rail and the inverter xh_ip / xh_in conducts.
- Fix: open, in ldo_vref (not in this change): a power-down clamp of K to VSS. A hand run of the
  same deck with `xh_pdk K ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u` added to the schematic reference
  read 1.21 nA in all at ff_hot (ldo_vref 0.03 nA).

## A 1 us supply rise at ff_hot drops RDY, and the macro restarts (supply_step dip 0 V)
- Seen: signoff sim tools/sweeps/sweeps.toml supply_step --corner ff_hot --at tedge=1e-6: VOUT dips
  to -0.002 V. A hand copy that saves the control nets: VREF kicks from 0.525 to 0.607 V on the
  1.5 -> 2.2 V edge, RDY falls within 0.5 us of the top, OFF rises, VOUT is discharged, and the
  wake starts over (BOOST high 5 us later).
- Cause: the reference's RDY (its headroom trip) falls on the fast rise; the regulator follows
  RDY as review R11 asks.
- Fix: open: in ldo_vref (RDY must not fall on a rising supply), or a deglitch of RDY in ldo_ctrl
  that still meets vref_rdy_fall (5 us); neither tried.

## The trim's operating points did not converge on some mismatch seeds
- Seen: `.ci/run` of bcdc359 (stopped before its end): seven of the first 25 trim seeds failed with
  'ngspice failed on trim_nominal / trim_check0 / trim_check70: Transient op started': the operating
  point from the settling run's .nodeset, at the settled conditions themselves on two seeds, ended
  with every node at NaN after ngspice's gmin and source stepping. The runs without mismatch had
  converged in 3-10 s.
- Cause: the direct Newton iteration from the .nodeset needs more than ngspice's 100 iterations on
  those seeds (the PSP devices' inner nodes start from their own initial values, not from the
  .nodeset, which can name only circuit nodes); the stepping methods that ngspice falls back to then
  diverge. With `option itl1=1000 itl2=500` the same decks converged in 3-16 s on six of the eight
  failed decks; two (ss_cold seed 1's nominal point, tt seed 4's 0 C checks) still did not within
  some minutes.
- Fix: the higher limits in OP_SETUP (pumice/spice.py, also for loop and psr: 1000 iterations at an
  operating point, 500 at each further point of a sweep), and a deck that has found no DC solution
  after 4 minutes (3-60 s where it converges) takes its points from transients as before
  (pumice/trim_transient.py; the log names each such deck). Counted limits alone did not bound the
  failing decks: without gmin and source stepping and with 100 iterations a sweep point, four of 26
  seeds fell back and some sweeps ran past ten minutes (a run at 2a30baf, stopped); with 500, a
  failing sweep still ran past 13 minutes, halving its step (at 982c30f, stopped). The 4 minutes
  choose between two readings of the same DC figure, not between a value and none.
- Left open: ss_cold seed 1 finds no DC solution at 27 C or 70 C, and the 70 C transient that stands
  in reads VOUT still moving 0.173 % in the 50 us before its 2.2 V, 100 uA point (250 us after the
  supply's step; `signoff sim signoff/ldo.toml trim --corner ss_cold --samples 2` at 0b97af7); tt
  seed 4's 0 C deck falls back and gives 1.66 %.
