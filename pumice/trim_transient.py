"""The trim bench's fallback: a seed's points read from the end of transients of the whole macro.

pumice.trim reads its points from DC solutions of the whole macro (operating points and DC sweeps
from a settling run's .nodeset). Where ngspice finds no such solution on a seed (its Newton
iteration from the .nodeset ends without converging), trim takes that deck's points from here: the
macro powers up with EN high at the deck's temperature and first (supply, load), settles, and each
later point follows a change of the load or the supply (a ramp of RAMP_S) and HOLD_S; VREF and VOUT
must be flat within 0.05 % over WINDOW_S before each point (pumice.settle.dc_point), and a point
where the reference has not started fails. This was the bench's only method before (doc/design.md,
'DC values'); a transient point after a supply step carries the filter's memory of that step, which
the DC solution does not.
"""
import numpy as np

from . import MeasureError
from .settle import dc_point
from .spice import PIN_LOADS, transient
from .waveform import read_table

TARGET = 1.2
SETTLE_S = 1.2e-3    # power-up to the first point: past the speed-up's hold, which ties VREF to the
                     # filter until some 0.55 ms at ss_cold (at 0.5 ms VREF still moved 0.1-0.4 %
                     # on nine seeds of ten at tt), and past the reference's dip when the
                     # amplifier's boost ends (at 0.75 ms VREF still moved 0.067 % in 50 us on
                     # ss_cold seed 1, CI of 49fab6a); the flatness check fails a seed still moving
RAMP_S = 100e-6      # each change of load or supply: the 100 us supply edge that the supply_step
                     # bench holds within 1.08-1.32 V, and a load ramp the loop follows
HOLD_S = 0.25e-3     # from the end of a ramp to the next point (the loop's UGF is 8-9 kHz); 0.2 ms left VOUT
                     # moving 0.1 % after the supply's step at tt (doc/failures.md)
WINDOW_S = 50e-6     # VREF and VOUT must be flat within 0.05 % over this window before each point
# Maximum time steps, tried in turn after a stop at an edge (pumice.spice.tries): the record is
# mostly flat, and the DC values do not need the 0.5 us of the wake bench.
STEPS = (1e-6, 0.2e-6)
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
    """VOUT as simulated, VOUT x VREF / VREFF and VREFF's offset from VREF in % at each point of a
    transient's table."""
    wave = read_table(table, SAVE)
    t = wave["time"]
    found = []
    for time, _ in points:
        dc = dc_point(t, wave["v(vout)"], wave["v(xdut.vref)"], wave["v(xdut.vreff)"], time, WINDOW_S)
        rdy = float(np.interp(time, t, wave["v(xdut.rdy)"]) / np.interp(time, t, wave["v(vdd)"]))
        if dc["vref"] < 0.3 or rdy < 0.5:
            raise MeasureError(f"the reference has not started at {time:g} s (VREF {dc['vref']:.3f} V, RDY {rdy:.2f} of VDD)")
        found.append((dc["vout"], dc["vout_dc"], dc["residual"] * 100))
    return found


def simulate(env, name, temp, steps):
    """(VOUT, VOUT x VREF / VREFF, VREFF's offset in %) at each step (code, vsup, iload) of one
    transient."""
    lines, points = deck(env, temp, steps)
    transient(env, name, lines, points[-1][0] + 1e-6, SAVE, f"{name}.dat", steps=STEPS, backward_euler=False)
    return read_points(env.folder / f"{name}.dat", points)


def points(env, name, temp, code, steps):
    """pumice.trim.points' figures for `steps` [(vsup, iload), ...] at `temp` and `code`, from one
    transient (NAME.dat)."""
    return simulate(env, name, temp, [(code, vsup, iload) for vsup, iload in steps])
