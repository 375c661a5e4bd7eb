"""Command bench 'trim': the trim search and the trimmed output error of one corner and seed.

Run by signoff once for each corner and mismatch seed, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
seed) and $SIGNOFF_NETLIST (the leaf cells). At the corner's process and seed:
  1. VOUT at the nominal code 8, 27 C, 1.8 V and 10 uA gives untrimmed_err_pct;
  2. the divider's law (VOUT moves 1.43 % a code, doc/design.md) predicts the code nearest 1.2 V;
     that code and its two neighbours are simulated and the one nearest 1.2 V is chosen;
  3. the chosen code at 0 and 100 uA x 1.5 and 2.2 V x 0 and 70 C gives vout_err_pct, the worst
     |VOUT - 1.2 V| / 1.2 V.
Every point is a DC value read from a transient of the whole macro (pumice.settle.dc_point): the macro
powers up with EN high and settles, and each later point follows a change of the trim code, the load
or the supply and a settling time; VOUT x VREF / VREFF is read there, after VREF and VOUT are checked
flat. Four transients a seed: the nominal code at 27 C; the predicted code and its neighbours at
27 C; the chosen code at 0 C and at 70 C, each through 1.5 V / 0 uA, 1.5 V / 100 uA, 2.2 V / 100 uA,
2.2 V / 0 uA; each change is a 200 us ramp followed by 400 us before the point. A point where the reference has not started (VREF below 0.3 V or RDY low) fails.
"""
import sys

import numpy as np

from . import MeasureError
from .settle import dc_point, worst
from .spice import Env, transient
from .waveform import read_table

TARGET = 1.2
STEP = 0.0143
SETTLE_S = 1.0e-3    # power-up to the first point: the settled active state by 0.35 ms at ss_cold,
                     # but a slow start of some seeds reached 1.2 V only at 0.7 ms (doc/failures.md)
# Each change of code, load or supply is a 200 us ramp, slow enough that the loop follows it with its
# normal (not boosted) amplifier current: a 100 uA load in 2 us dipped VOUT by 200 mV and left a tail
# of some 300 us at 0 C, and 1.5 -> 2.2 V in 50 us overshot VOUT to 1.48 V. The DC values are the
# point here, not those transients (the step and supply_step benches judge them).
RAMP_S = 200e-6
HOLD_S = 0.4e-3      # from the end of a ramp to the next point
WINDOW_S = 50e-6     # VREF and VOUT must be flat within 0.05 % over this window before each point
# Maximum time steps, tried in turn after a stop at an edge: the record is mostly flat, and the DC
# values do not need the 0.5 us of the wake bench.
STEPS = (1e-6, 0.5e-6, 0.23e-6)
CHECKS = [dict(temp=temp, vsup=vsup, iload=iload) for temp in (0.0, 70.0) for vsup in (1.5, 2.2) for iload in (0.0, 100e-6)]
SAVE = ["v(vout)", "v(xdut.vref)", "v(xdut.vreff)", "v(xdut.rdy)", "v(vdd)"]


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
    """The element lines of one transient: the supply, code bits and load follow `steps`."""
    points = schedule(steps)
    starts = [time for time, _ in points[:-1]]   # each change starts at the previous point
    vdd = [(0.0, 0.0), (20e-6, steps[0][1])]
    for start, (_, step) in zip(starts, points[1:]):
        vdd += [(start, vdd[-1][1]), (start + RAMP_S, step[1])]
    lines = ["* trim points", env.header(temp), f'.include "{env.netlist}"', env.top,
             "vdd VDD 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in vdd) + ")",
             "ren VDD EN 1k", "rpd 0 PD 1k"]
    for bit in range(4):
        levels = [(0.0, (steps[0][0] >> bit) & 1)] + [(start, (step[0] >> bit) & 1) for start, (_, step) in zip(starts, points[1:])]
        lines += [f"vb{bit} bit{bit} 0 {pwl(levels)}",
                  f"bt{bit} tb{bit} 0 v=v(VDD)*v(bit{bit})", f"rt{bit} tb{bit} TRIM{bit} 1k"]
    # the 10 uA search load is a resistor (it holds at power-up); the check loads are a current that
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
    """The DC values of VOUT at each point of a transient's table."""
    wave = read_table(table, SAVE)
    t = wave["time"]
    found = []
    for time, step in points:
        dc = dc_point(t, wave["v(vout)"], wave["v(xdut.vref)"], wave["v(xdut.vreff)"], time, WINDOW_S)
        rdy = float(np.interp(time, t, wave["v(xdut.rdy)"]) / np.interp(time, t, wave["v(vdd)"]))
        if dc["vref"] < 0.3 or rdy < 0.5:
            raise MeasureError(f"the reference has not started at {time:g} s (VREF {dc['vref']:.3f} V, RDY {rdy:.2f} of VDD)")
        found.append(dc["vout_dc"])
    return found


def simulate(env, name, temp, steps):
    """VOUT's DC value at each step (code, vsup, iload) of one transient."""
    lines, points = deck(env, temp, steps)
    transient(env, name, lines, points[-1][0] + 1e-6, SAVE, f"{name}.dat", steps=STEPS)
    return read_points(env.folder / f"{name}.dat", points)


def main():
    try:
        env = Env()
        (untrimmed,) = simulate(env, "trim_nominal", 27.0, [(8, 1.8, 10e-6)])
        guess = min(15, max(0, round(8 + (TARGET / untrimmed - 1) / STEP)))
        codes = [code for code in (guess, guess - 1, guess + 1) if 0 <= code <= 15]
        near = simulate(env, "trim_search", 27.0, [(code, 1.8, 10e-6) for code in codes])
        code = min(zip(codes, near), key=lambda pair: abs(pair[1] - TARGET))[0]
        measured = {}
        for temp in (0.0, 70.0):
            steps = [(code, 1.5, 0.0), (code, 1.5, 100e-6), (code, 2.2, 100e-6), (code, 2.2, 0.0)]
            for step, vout in zip(steps, simulate(env, f"trim_check{temp:g}", temp, steps)):
                measured[f"{temp:g}C_{step[1]:g}V_{step[2] * 1e6:g}uA"] = (vout - TARGET) / TARGET * 100
        name, err = worst(measured)
    except MeasureError as error:
        print(f"Error: trim: {error}")
        return 1
    print(f"code = {code}")
    print(f"untrimmed_err_pct = {abs(untrimmed - TARGET) / TARGET * 100:.4f}")
    print(f"vout_err_pct = {abs(err):.4f}")
    print(f"* worst point: {name}")
    for point, value in measured.items():
        print(f"* {point}: {value:+.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
