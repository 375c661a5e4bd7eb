"""Command bench 'trim': the trim code and the trimmed output error of one corner and seed.

Run by signoff once for each corner and mismatch seed, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
seed) and $SIGNOFF_NETLIST (the leaf cells). At the corner's process and seed:
  1. VOUT at the nominal code 8, 27 C, 1.8 V and 10 uA, as simulated, gives untrimmed_err_pct;
  2. the code is chosen from that one reading by the divider's law, VOUT(code) = VOUT(8) x
     (1 + S (code - 8)) with S = R_U / R_TOTAL = 1.43 % (tools/gen_divider.py; every segment is the
     same rhigh strip, so the law holds at every corner): the code whose VOUT lies nearest 1.2 V.
     This is a trim as a tester makes it, one measurement and a computed code;
  3. the chosen code at 0 and 100 uA x 1.5 and 2.2 V x 0 and 70 C gives vout_err_pct, the worst
     |VOUT - 1.2 V| / 1.2 V with VOUT as simulated (review A9): the speed-up's residual on VREFF and
     any leakage into it are part of the figure. vout_corr_err_pct is the same worst with VOUT x
     VREF / VREFF, VREFF's residual taken out: a figure of its own, judged by no row.
Every point is read from a transient of the whole macro: it powers up with EN high and settles, and
each later point follows a change of the load or the supply (a ramp of RAMP_S) and HOLD_S; VREF
and VOUT must be flat within 0.05 % over WINDOW_S before each point (pumice.settle.dc_point), and
a point where the reference has not started (VREF below 0.3 V or RDY low) fails. Three transients a
seed: the nominal code at 27 C, then the chosen code at 0 C and at 70 C, those two run side by side
(one thread each), each through 1.5 V / 0 uA, 1.5 V / 100 uA, 2.2 V / 100 uA and 2.2 V / 0 uA.
"""
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import MeasureError
from .settle import dc_point, worst
from .spice import PIN_LOADS, Env, transient
from .waveform import read_table

TARGET = 1.2
STEP = 0.0143        # VOUT's relative step a code, R_U / R_TOTAL of tools/gen_divider.py
NOMINAL = (8, 1.8, 10e-6)
SETTLE_S = 0.75e-3   # power-up to the first point: past the speed-up's hold, which ties VREF to the
                     # filter until some 0.55 ms at ss_cold (at 0.5 ms VREF still moved 0.1-0.4 %
                     # on nine seeds of ten at tt); the flatness check fails a seed still moving
RAMP_S = 100e-6      # each change of load or supply: the 100 us supply edge that the supply_step
                     # bench holds within 1.08-1.32 V, and a load ramp the loop follows
HOLD_S = 0.25e-3     # from the end of a ramp to the next point (the loop's UGF is 8-9 kHz); 0.2 ms left VOUT
                     # moving 0.1 % after the supply's step at tt (doc/failures.md)
WINDOW_S = 50e-6     # VREF and VOUT must be flat within 0.05 % over this window before each point
# Maximum time steps, tried in turn after a stop at an edge (pumice.spice.tries): the record is
# mostly flat, and the DC values do not need the 0.5 us of the wake bench.
STEPS = (1e-6, 0.2e-6)
CHECK_TEMPS = (0.0, 70.0)
CHECK_STEPS = ((1.5, 0.0), (1.5, 100e-6), (2.2, 100e-6), (2.2, 0.0))   # (vsup, iload) in turn
SAVE = ["v(vout)", "v(xdut.vref)", "v(xdut.vreff)", "v(xdut.rdy)", "v(vdd)"]


def choose_code(vout8):
    """The code whose VOUT by the divider's law lies nearest TARGET, from VOUT at code 8."""
    if not np.isfinite(vout8) or vout8 <= 0:
        raise MeasureError(f"no code for VOUT = {vout8!r} V at code 8")
    candidates = range(16)
    return min(candidates, key=lambda code: abs(vout8 * (1 + STEP * (code - 8)) - TARGET))


def pwl(points):
    """A pwl() source text from (time, value) steps, each change a ramp of RAMP_S."""
    out = [(0.0, points[0][1])]
    for time, value in points[1:]:
        out += [(time, out[-1][1]), (time + RAMP_S, value)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in out) + ")"


def schedule(steps):
    """The points of one transient. steps: [(code, vsup, iload), ...]; the first is the power-up
    state, each later one a change that starts at the previous point. Returns [(time, step), ...]."""
    times, now = [], SETTLE_S
    for index, step in enumerate(steps):
        if index:
            now += RAMP_S + HOLD_S
        times.append((now, step))
    return times


def deck(env, temp, steps):
    """The element lines of one transient: the supply and load follow `steps`; the code is fixed."""
    if len({step[0] for step in steps}) != 1:
        raise MeasureError("one transient holds one trim code")
    code = steps[0][0]
    points = schedule(steps)
    starts = [time for time, _ in points[:-1]]   # each change starts at the previous point
    vdd = [(0.0, 0.0), (20e-6, steps[0][1])]
    for start, (_, step) in zip(starts, points[1:]):
        vdd += [(start, vdd[-1][1]), (start + RAMP_S, step[1])]
    lines = ["* trim points", env.header(temp), f'.include "{env.netlist}"', env.top,
             "vdd VDD 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in vdd) + ")",
             "ren VDD EN 1k", "rpd 0 PD 1k", *PIN_LOADS]
    for bit in range(4):
        # each TRIM pin through 1 kOhm to VDD (bit 1) or VSS (bit 0), as the macro's driver holds it
        lines.append(f"rt{bit} {'VDD' if (code >> bit) & 1 else '0'} TRIM{bit} 1k")
    # the 10 uA trim load is a resistor (it holds at power-up); the check loads are a current that
    # changes only after the macro has settled, starting from none
    if len({step[2] for step in steps}) == 1 and steps[0][2] > 0:
        lines.append(f"rload VOUT 0 {TARGET / steps[0][2]:g}")
    elif steps[0][2] == 0:
        lines.append("iload VOUT 0 " + pwl([(0.0, 0.0)] + [(start, step[2]) for start, (_, step) in zip(starts, points[1:])]))
    else:
        raise MeasureError("a changing load must start from none")
    lines.append("xdut VDD 0 VOUT EN PD TRIM3 TRIM2 TRIM1 TRIM0 PG FBD FBD BOOSTC BOOSTC ldo_open")
    return lines, points


def read_points(table, points):
    """VOUT as simulated and VOUT x VREF / VREFF at each point of a transient's table."""
    wave = read_table(table, SAVE)
    t = wave["time"]
    found = []
    for time, _ in points:
        dc = dc_point(t, wave["v(vout)"], wave["v(xdut.vref)"], wave["v(xdut.vreff)"], time, WINDOW_S)
        rdy = float(np.interp(time, t, wave["v(xdut.rdy)"]) / np.interp(time, t, wave["v(vdd)"]))
        if dc["vref"] < 0.3 or rdy < 0.5:
            raise MeasureError(f"the reference has not started at {time:g} s (VREF {dc['vref']:.3f} V, RDY {rdy:.2f} of VDD)")
        found.append((dc["vout"], dc["vout_dc"]))
    return found


def simulate(env, name, temp, steps):
    """(VOUT, VOUT x VREF / VREFF) at each step (code, vsup, iload) of one transient."""
    lines, points = deck(env, temp, steps)
    transient(env, name, lines, points[-1][0] + 1e-6, SAVE, f"{name}.dat", steps=STEPS, backward_euler=False)
    return read_points(env.folder / f"{name}.dat", points)


def plan(code):
    """The check transients at the chosen code: [(temp, [(code, vsup, iload), ...]), ...]."""
    return [(temp, [(code, vsup, iload) for vsup, iload in CHECK_STEPS]) for temp in CHECK_TEMPS]


def main():
    try:
        env = Env()
        ((untrimmed, _),) = simulate(env, "trim_nominal", 27.0, [NOMINAL])
        code = choose_code(untrimmed)
        checks = plan(code)
        with ThreadPoolExecutor(max_workers=len(checks)) as pool:
            runs = list(pool.map(lambda check: simulate(env, f"trim_check{check[0]:g}", *check), checks))
        simulated, corrected = {}, {}
        for (temp, steps), readings in zip(checks, runs):
            for step, (vout, vout_dc) in zip(steps, readings):
                point = f"{temp:g}C_{step[1]:g}V_{step[2] * 1e6:g}uA"
                simulated[point] = (vout - TARGET) / TARGET * 100
                corrected[point] = (vout_dc - TARGET) / TARGET * 100
        name, err = worst(simulated)
        _, err_corr = worst(corrected)
    except MeasureError as error:
        print(f"Error: trim: {error}")
        return 1
    print(f"code = {code}")
    print(f"untrimmed_err_pct = {abs(untrimmed - TARGET) / TARGET * 100:.4f}")
    print(f"vout_err_pct = {abs(err):.4f}")
    print(f"vout_corr_err_pct = {abs(err_corr):.4f}")
    print(f"* worst point (VOUT as simulated): {name}")
    for point, value in simulated.items():
        print(f"* {point}: {value:+.4f} % (with VREFF's residual taken out: {corrected[point]:+.4f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
