Second review of the plan: cases that held
==========================================

The five cases of the second review (read from the plan and the specification, nothing simulated
then), each with what the plan got wrong and where the design now answers it. Every case held for
the plan as written.

1. VDD-good threshold against an untrimmed reference
----------------------------------------------------
The VDD detector in ``ldo_pgood`` compares VDD with raw VREF, whose spread (+-10 %) is wider than
the 1.35-1.5 V window that the threshold must sit in; trim reached only the output divider.
*Now:* ``ldo_pgood`` takes T3..T0 and their inverses; its VDD tap follows the divider's trim law,
so VREF / b(code) is the same on every trimmed part (about 1.41 V falling, 1.46 V rising in the
block bench ``benches/blocks/pgood_thresholds.sp`` at codes 0, 8 and 15, schematic). Not yet run:
PG at 1.5 V for every seed (``signoff/pending``).

2. The speed-up ending while VREF still settles
-----------------------------------------------
RDY says VREF is within 3 %; a quick speed-up that ends there leaves VREFF off by what VREF still
has to move, for the filter's tens of milliseconds.
*Now:* ``ldo_speedup`` injects, then ties VREFF to VREF in both directions for a hold that outlasts
VREF's own settling (190 us at tt), and only then raises DONE. The first cut's 48 us hold left
VREFF 1.3 % high in the whole macro at tt (``doc/failures.md``). Shown by the row
``wake_residual`` (VOUT 1 ms after the wake against its DC value).

3. A wake from standby without BOOST
------------------------------------
ARM is cleared after the first wake and PG has risen once, so a standby-to-active entry ran at the
normal, slew-limited bias.
*Now:* ``ldo_ctrl`` has a PG input; BOOST = ENA and not PGSEEN, where PGSEEN is cleared while
ENA = 0, so every entry to active is boosted until PG rises. Shown by the row ``wakeup_standby``
(the wake bench with ``sb = 1``).

4. The speed-up comparator's offset left on VREFF
-------------------------------------------------
A comparator that ends the injection within 0.15 % of VREF would leave its own offset (mV) on VREFF.
*Now:* the comparator only ends the injection; the hold that follows ties VREFF to VREF through a
switch, so the offset is not left. Not yet run: the wake with the trim row's seeds and codes, and a
binding row on static error plus wake residual (``signoff/pending``).

5. Start-up on the supercapacitor's slow ramp
---------------------------------------------
A start-up that couples the supply edge through a capacitor delivers femtoamperes on a ramp of
seconds.
*Now:* ``ldo_vref`` starts statically (always-on long limiters switched by the cell's own state), and
ARM is set by RDY = 0, not by an edge. Shown by the row ``startup_slow`` (a 2 s ramp from the
zero-current state). Still open: RDY rises at VDD = 0.75 V on a slow ramp (``signoff/pending``).
