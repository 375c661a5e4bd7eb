"""Command bench 'trim': the trim code and the trimmed output error of one corner and seed.

Run by signoff once for each corner and mismatch seed, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
seed) and $SIGNOFF_NETLIST (the leaf cells). At the corner's process and seed:
  1. VOUT at the nominal code 8, 27 C, 1.8 V and 10 uA gives untrimmed_err_pct;
  2. the code is chosen from that one reading by the divider's law, VOUT(code) = VOUT(8) x
     (1 + S (code - 8)) with S = R_U / R_TOTAL = 1.43 % (tools/gen_divider.py; every segment is the
     same rhigh strip, so the law holds at every corner): the code whose VOUT lies nearest 1.2 V.
     This is a trim as a tester makes it, one measurement and a computed code;
  3. the chosen code at 0 and 100 uA x 1.5 and 2.2 V x 0 and 70 C gives vout_err_pct, the worst
     |VOUT - 1.2 V| / 1.2 V with VOUT as simulated (review A9): any leakage into VREFF is part of the
     figure. vout_corr_err_pct is the same worst with VOUT x VREF / VREFF, VREFF's offset from VREF
     taken out: a figure of its own, judged by no row;
  4. vreff_err_pct, the worst |VREFF / VREF - 1| over the nine points (over those that are DC
     solutions where a deck fell back to a transient; not printed if none is): at a DC solution of
     the whole macro, the offset that every current into VREFF besides the pseudo-resistor's leaves, with the
     real neighbours at the real VREF (reviews R3, A8). Newton's tolerance on a node is
     reltol x V + vntol, some 55 uV or 0.01 % at VREFF: the figure's resolution.
The row asks for the regulated level, a DC figure, so every point is a DC solution of the whole
macro (pumice.spice): one transient powers the macro up with EN high at 27 C, 1.8 V, 10 uA and code
8 and gives every node's voltage as .nodeset; the nominal point is the operating point from there,
and each check point a DC sweep of the supply from there (deck()), at its temperature, load and
code. A point whose operating point needs ngspice's fallback, or where the reference is not running, fails; where
ngspice finds no DC solution from the .nodeset within DC_MINUTES (on a few seeds its Newton
iteration does not converge; doc/failures.md), that deck's points come from transients instead, as the bench read all
its points before (pumice.trim_transient), and the log says so.

Points of a transient (the former bench: three transients of 0.75-2.2 ms a seed) cost some 30 CPU
minutes a seed; the operating points cost the one power-up transient (doc/design_review.rst, P6). A
transient's point after a supply step also carried the filter's memory of the step, which decays
over the pseudo-resistor's seconds: that is a figure of the supply_step bench, not of the level.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import MeasureError, trim_transient
from .settle import worst
from .spice import OP_SETUP, Env, macro, params, run, running, settled, values

TARGET = 1.2
STEP = 0.0143        # VOUT's relative step a code, R_U / R_TOTAL of tools/gen_divider.py
NOMINAL = (8, 1.8, 10e-6)
CHECK_TEMPS = (0.0, 70.0)
CHECK_STEPS = ((1.5, 0.0), (1.5, 100e-6), (2.2, 100e-6), (2.2, 0.0))   # (vsup, iload) in turn
NO_LOAD = 1e-9       # macro()'s resistor load at "0 A": 1.2 V / 1 nA = 1.2 GOhm; the check load is a current beside it
LOAD_MAX = 100e-6   # the specification's load range, 0-100 uA
# A deck's DC solutions take 3-60 s where the direct Newton iteration converges (OP_SETUP's limits:
# 1000 iterations at an operating point, 500 at each further point of a sweep). Where it does not,
# ngspice's gmin and source stepping, and a DC sweep's own step halving, ran for many minutes and
# ended in NaN; counted limits did not bound them (without the stepping, a failing sweep still ran
# past 13 minutes, halving its step), so such a deck is stopped after DC_MINUTES and takes its
# points from transients (points()). The choice is between two readings of the same DC figure.
DC_MINUTES = 4
SWEEP_V = 0.025      # the supply's step in the continuation from the nominal supply to a check point's


def choose_code(vout8):
    """The code whose VOUT by the divider's law lies nearest TARGET, from VOUT at code 8."""
    if not np.isfinite(vout8) or vout8 <= 0:
        raise MeasureError(f"no code for VOUT = {vout8!r} V at code 8")
    return min(range(16), key=lambda code: abs(vout8 * (1 + STEP * (code - 8)) - TARGET))


def deck(env, temp, code, steps, nodesets):
    """One deck at `temp` and `code`, from the settled state's .nodeset (27 C, NOMINAL's supply and
    load, code 8). The nominal point (steps == [NOMINAL's supply and load]) is the operating point
    itself. A check point is reached by continuation: its load is set, the operating point found at
    NOMINAL's supply, then the supply swept in SWEEP_V steps to the point's (an operating point
    straight at another supply from those .nodeset values gave no answer in minutes, where the sweep
    takes seconds). Prints p<i>_vout, p<i>_vref, p<i>_vreff, p<i>_rdy, p<i>_vdd; writes each sweep
    and one of the load at NOMINAL's supply (trim_dc<temp>_p<i>.dat, trim_dc<temp>_load.dat) for
    the datasheet's plot."""
    _, vsup8, iload8 = NOMINAL
    nominal = list(steps) == [(vsup8, iload8)]
    lines = [f"* trim: {'the nominal point' if nominal else 'check points'} at {temp:g} C, code {code}",
             env.header(temp), f'.include "{env.netlist}"', env.top,
             params(vsup=vsup8, iload=iload8 if nominal else NO_LOAD, code=code), *macro(False, "joined"),
             *([] if nominal else ["ichk VOUT 0 dc 0"]), *nodesets,
             ".control", "set num_threads=1", OP_SETUP, "set wr_singlescale", "set wr_vecnames"]
    for index, (vsup, iload) in enumerate(steps):
        if nominal:
            lines.append("op")
        else:
            step = SWEEP_V if vsup >= vsup8 else -SWEEP_V
            lines += [f"alter ichk dc = {iload:g}", f"dc vdd {vsup8:g} {vsup:g} {step:g}",
                      f"wrdata trim_dc{temp:g}_p{index}.dat v(vout)"]   # the sweep itself, for the datasheet's plot
        last = "" if nominal else "[length(v(vout)) - 1]"     # an operating point's values are scalars
        lines += [f"let p{index}_{name} = {vector}{last}" for name, vector in
                  (("vout", "v(vout)"), ("vref", "v(xdut.vref)"), ("vreff", "v(xdut.vreff)"), ("vdd", "v(vdd)"),
                   ("rdy", "v(xdut.rdy)"))]
        lines.append(f"print p{index}_vout p{index}_vref p{index}_vreff p{index}_rdy p{index}_vdd")
    if not nominal:
        # VOUT against the load at NOMINAL's supply, for the datasheet's plot only (no figure)
        lines += [f"alter vdd dc = {vsup8:g}", "alter ichk dc = 0", f"dc ichk 0 {LOAD_MAX:g} {LOAD_MAX / 20:g}",
                  f"wrdata trim_dc{temp:g}_load.dat v(vout)"]
    return lines + [".endc", ".end"]


def points(env, name, temp, code, steps, nodesets):
    """(VOUT, VOUT x VREF / VREFF, VREFF's offset from VREF in %) at each (vsup, iload) of `steps`,
    from DC solutions; where ngspice finds none, from a transient (pumice.trim_transient)."""
    try:
        return dc_points(env, name, temp, code, steps, nodesets)
    except MeasureError as error:
        print(f"* {name}: no DC solution ({str(error)[:160]}); the points from a transient instead")
        # a transient's VREFF offset is the speed-up's residual and the filter's memory of each
        # supply step, not the DC offset that vreff_err_pct stands for: none is taken from there
        return [(vout, vout_dc, None) for vout, vout_dc, _ in trim_transient.points(env, f"{name}_tran", temp, code, steps)]


def dc_points(env, name, temp, code, steps, nodesets):
    """points() from the DC solutions of deck(); fails on any ngspice error or fallback, or after
    DC_MINUTES."""
    log = run(env.folder, name, "\n".join(deck(env, temp, code, steps, nodesets)) + "\n", minutes=DC_MINUTES)
    found = []
    for index, (vsup, iload) in enumerate(steps):
        names = [f"p{index}_{what}" for what in ("vout", "vref", "vreff", "rdy", "vdd")]
        read = values(log, names)
        vout, vref, vreff, rdy, vdd = (read[name] for name in names)
        rdy = rdy / vdd if vdd > 0 else 0.0
        if abs(vdd - vsup) > 1e-6:
            raise MeasureError(f"{name}: point {index} read at VDD = {vdd:g} V, not {vsup:g} V")
        running({"vref": vref, "rdy": rdy}, f"{temp:g} C, {vsup:g} V, {iload:g} A")
        found.append((vout, vout * vref / vreff, (vreff / vref - 1) * 100))
    return found


def plan(code):
    """The check decks at the chosen code: [(temp, code, [(vsup, iload), ...]), ...]."""
    return [(temp, code, list(CHECK_STEPS)) for temp in CHECK_TEMPS]


def main():
    try:
        env = Env()
        code8, vsup8, iload8 = NOMINAL
        nodesets = settled(env, "trim_settle", 27.0, vsup=vsup8, iload=iload8, code=code8)
        ((untrimmed, _, offset8),) = points(env, "trim_nominal", 27.0, code8, [(vsup8, iload8)], nodesets)
        code = choose_code(untrimmed)
        checks = plan(code)
        with ThreadPoolExecutor(max_workers=len(checks)) as pool:
            runs = list(pool.map(lambda check: points(env, f"trim_check{check[0]:g}", *check, nodesets), checks))
        simulated, corrected, offsets = {}, {}, {"27C_1.8V_10uA_code8": offset8} if offset8 is not None else {}
        for (temp, _, steps), readings in zip(checks, runs):
            for (vsup, iload), (vout, vout_dc, offset) in zip(steps, readings):
                point = f"{temp:g}C_{vsup:g}V_{iload * 1e6:g}uA"
                simulated[point] = (vout - TARGET) / TARGET * 100
                corrected[point] = (vout_dc - TARGET) / TARGET * 100
                if offset is not None:
                    offsets[point] = offset
        name, err = worst(simulated)
        _, err_corr = worst(corrected)
        offset_name, offset = worst(offsets) if offsets else (None, None)
    except MeasureError as error:
        print(f"Error: trim: {error}")
        return 1
    print(f"code = {code}")
    print(f"untrimmed_err_pct = {abs(untrimmed - TARGET) / TARGET * 100:.4f}")
    print(f"vout_err_pct = {abs(err):.4f}")
    print(f"vout_corr_err_pct = {abs(err_corr):.4f}")
    if offsets:
        print(f"vreff_err_pct = {abs(offset):.5f}")
        print(f"* worst point (VOUT as simulated): {name}; of VREFF's DC offset: {offset_name} ({offset:+.5f} %),"
              f" over {len(offsets)} DC points")
    else:
        print(f"* worst point (VOUT as simulated): {name}; vreff_err_pct not measured: no DC point on this seed")
    for point, value in simulated.items():
        print(f"* {point}: {value:+.4f} % (with VREFF's offset taken out: {corrected[point]:+.4f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
