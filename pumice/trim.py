"""Command bench 'trim': the trim search and the trimmed output error of one corner and seed.

Run by signoff once for each corner and mismatch seed, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
seed) and $SIGNOFF_NETLIST (the leaf cells). At the corner's process and seed:
  1. every code 0..15 at 27 C, 1.8 V, 10 uA: the code whose VOUT lies nearest 1.2 V is chosen;
  2. the chosen code at 0 and 100 uA x 1.5 and 2.2 V x 0 and 70 C.
Prints code, vout_err_pct (worst |VOUT - 1.2 V| / 1.2 V of step 2) and untrimmed_err_pct (code 8,
step 1). Each point is an operating point of the settled active state (pumice.spice): one settling
run at 27 C and one at each of 0 and 70 C give the starting voltages; a point where the reference
has not started (VREF below 0.3 V or RDY low) fails the bench rather than give a figure.
"""
import sys

from . import MeasureError
from .settle import worst
from .spice import Env, macro, params, run, running, settled, values

TARGET = 1.2
SEARCH = dict(temp=27.0, vsup=1.8, iload=10e-6)
CHECKS = [dict(temp=temp, vsup=vsup, iload=iload) for temp in (0.0, 70.0) for vsup in (1.5, 2.2) for iload in (0.0, 100e-6)]


def deck(env, temp, nodesets, points):
    """One deck at one temperature with an operating point for each (code, vsup, iload)."""
    first = points[0]
    lines = [f"* trim points at {temp:g} C", env.header(temp), f'.include "{env.netlist}"', env.top,
             params(vsup=first["vsup"], iload=first["iload"], code=first["code"], b=0), *macro(False), *nodesets,
             ".control", "set num_threads=1"]
    for index, point in enumerate(points):
        lines += [f"alterparam code={point['code']}", f"alterparam iload={point['iload']:g}",
                  f"alterparam vsup={point['vsup']:g}", "reset", "op",
                  f"let vout_{index} = v(vout)", f"let vref_{index} = v(xdut.vref)",
                  f"let rdy_{index} = v(xdut.rdy)/v(vdd)", f"print vout_{index} vref_{index} rdy_{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def results(log, count):
    found = []
    for index in range(count):
        point = values(log, [f"vout_{index}", f"vref_{index}", f"rdy_{index}"])
        point = {key.split("_")[0]: value for key, value in point.items()}
        running(point, f"point {index}")
        found.append(point)
    return found


def main():
    try:
        env = Env()
        start = settled(env, "trim_settle27", temp=27.0, vsup=1.8, iload=10e-6, code=8, b=0)
        search = [dict(SEARCH, code=code) for code in range(16)]
        found = results(run(env.folder, "trim_search", deck(env, 27.0, start, search)), len(search))
        errors = {code: (point["vout"] - TARGET) / TARGET * 100 for code, point in enumerate(found)}
        code = min(errors, key=lambda key: abs(errors[key]))
        measured = {}
        for temp in (0.0, 70.0):
            nodesets = settled(env, f"trim_settle{temp:g}", temp=temp, vsup=1.8, iload=10e-6, code=code, b=0)
            points = [dict(p, code=code) for p in CHECKS if p["temp"] == temp]
            for p, m in zip(points, results(run(env.folder, f"trim_check{temp:g}", deck(env, temp, nodesets, points)), len(points))):
                measured[f"{temp:g}C_{p['vsup']:g}V_{p['iload'] * 1e6:g}uA"] = (m["vout"] - TARGET) / TARGET * 100
        name, err = worst(measured)
    except MeasureError as error:
        print(f"Error: trim: {error}")
        return 1
    print(f"code = {code}")
    print(f"untrimmed_err_pct = {abs(errors[8]):.4f}")
    print(f"vout_err_pct = {abs(err):.4f}")
    print(f"* worst point: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
