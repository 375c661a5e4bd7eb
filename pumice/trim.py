"""Command bench 'trim': the trim search and the trimmed output error of one corner and seed.

Run by signoff once for each corner and mismatch seed, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models,
seed) and $SIGNOFF_NETLIST (the leaf cells). At the corner's process and seed, at 27 C, 1.8 V and
10 uA:
  1. VOUT at the nominal code 8 gives untrimmed_err_pct;
  2. the divider's law (VOUT moves 1.43 % a code, docs/design.md) predicts the code nearest 1.2 V;
     that code and its two neighbours are simulated and the one nearest 1.2 V is chosen;
  3. the chosen code at 0 and 100 uA x 1.5 and 2.2 V x 0 and 70 C gives vout_err_pct, the worst
     |VOUT - 1.2 V| / 1.2 V.
Every point is an operating point of the settled active state (pumice.spice). Several points share
one settling run; a point whose operating point does not converge from it is settled on its own. A
point where the reference has not started (VREF below 0.3 V or RDY low) fails the bench.
"""
import sys

from . import MeasureError
from .settle import worst
from .spice import OP_SETUP, Env, macro, params, run, running, settled, values

TARGET = 1.2
STEP = 0.0143
CHECKS = [dict(temp=temp, vsup=vsup, iload=iload) for temp in (0.0, 70.0) for vsup in (1.5, 2.2) for iload in (0.0, 100e-6)]


def deck(env, temp, nodesets, points):
    """One deck at one temperature with an operating point for each (code, vsup, iload)."""
    first = points[0]
    lines = [f"* trim points at {temp:g} C", env.header(temp), f'.include "{env.netlist}"', env.top,
             params(vsup=first["vsup"], iload=first["iload"], code=first["code"], b=0), *macro(False), *nodesets,
             ".control", "set num_threads=1", OP_SETUP]
    for index, point in enumerate(points):
        lines += [f"alterparam code={point['code']}", f"alterparam iload={point['iload']:g}",
                  f"alterparam vsup={point['vsup']:g}", "reset", "op",
                  f"let vout_{index} = v(vout)", f"let vref_{index} = v(xdut.vref)",
                  f"let rdy_{index} = v(xdut.rdy)/v(vdd)", f"print vout_{index} vref_{index} rdy_{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def results(log, count):
    """Each point's values, or None where its operating point did not converge."""
    found = []
    for index in range(count):
        try:
            point = values(log, [f"vout_{index}", f"vref_{index}", f"rdy_{index}"])
        except MeasureError:
            found.append(None)
            continue
        point = {key.split("_")[0]: value for key, value in point.items()}
        running(point, f"point {index}")
        found.append(point)
    return found


def simulate(env, name, temp, base, points):
    """VOUT at each point (dicts of code, vsup, iload), from one settling run at `base`."""
    nodesets = settled(env, f"{name}_settle", temp=temp, b=0, **base)
    found = results(run(env.folder, name, deck(env, temp, nodesets, points), strict=False), len(points))
    for index, point in enumerate(points):
        if found[index] is None:  # settle this point on its own
            alone = settled(env, f"{name}_{index}_settle", temp=temp, b=0, **point)
            found[index] = results(run(env.folder, f"{name}_{index}", deck(env, temp, alone, [point])), 1)[0]
            if found[index] is None:
                raise MeasureError(f"no operating point at {temp:g} C, {point}")
    return [point["vout"] for point in found]


def main():
    try:
        env = Env()
        search = dict(vsup=1.8, iload=10e-6)
        (untrimmed,) = simulate(env, "trim_nominal", 27.0, dict(search, code=8), [dict(search, code=8)])
        guess = min(15, max(0, round(8 + (TARGET / untrimmed - 1) / STEP)))
        codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 15]
        near = simulate(env, "trim_search", 27.0, dict(search, code=guess), [dict(search, code=code) for code in codes])
        code = min(zip(codes, near), key=lambda pair: abs(pair[1] - TARGET))[0]
        measured = {}
        for temp in (0.0, 70.0):
            points = [dict(vsup=p["vsup"], iload=p["iload"], code=code) for p in CHECKS if p["temp"] == temp]
            for point, vout in zip(points, simulate(env, f"trim_check{temp:g}", temp, dict(search, code=code), points)):
                measured[f"{temp:g}C_{point['vsup']:g}V_{point['iload'] * 1e6:g}uA"] = (vout - TARGET) / TARGET * 100
        name, err = worst(measured)
    except MeasureError as error:
        print(f"Error: trim: {error}")
        return 1
    print(f"code = {code}")
    print(f"untrimmed_err_pct = {abs(untrimmed - TARGET) / TARGET * 100:.4f}")
    print(f"vout_err_pct = {abs(err):.4f}")
    print(f"* worst point: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
