"""Command bench 'loop': the regulation loop's gain and margin at the settled active state.

The loop is broken at FB with its DC point kept: 1 GH from the divider's FBD to the amplifier's FBO,
the test signal through 1 kF to FBO, so T = -v(FBD)/v(FBO) (review R1). ngspice writes T's real and
imaginary parts over frequency (loop.dat); the figures are computed here:
  sign_ok  1 when the low-frequency return ratio's phase lies within 90 degrees of 0 (negative
           feedback); the margins are printed only then
  ugf_hz   where |T| falls through 1; pm_deg = 180 + the phase there
  gm_db    -|T| in dB where the phase first passes -180 degrees, if it does in the sweep
  p1_hz, p2_hz, z_hz
           the poles and zero of A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) fitted to T from well below
           the dominant pole to 10 x UGF (review A6: p2 is the output pole itself, not a point of
           -135 degrees of phase, which a zero near the crossover moves)
Parameters: iload (A) and boost (the BOOST level held, 0 to 1; pumice.spice.macro).
Prints ref_v, vout_op_v and the figures above.
"""
import os
import sys

import numpy as np
from scipy.optimize import least_squares

from . import MeasureError
from .spice import OP_SETUP, Env, macro, params, run, running, settled, values
from .waveform import read_table


def margins(f, t):
    """sign_ok, ugf_hz, pm_deg and gm_db (when the phase passes -180) of a return ratio t(f)."""
    f, t = np.asarray(f, dtype=float), np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or f.size < 4 or np.any(np.diff(f) <= 0):
        raise MeasureError("a return ratio needs increasing frequencies and one value each")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasureError("the return ratio holds a zero or a value that is not finite")
    phase = np.degrees(np.unwrap(np.angle(t)))
    mag = 20 * np.log10(np.abs(t))
    out = {"sign_ok": float(abs(phase[0]) < 90)}
    if not out["sign_ok"]:
        return out
    below = np.nonzero((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if mag[0] < 0 or below.size == 0:
        raise MeasureError("|T| does not fall through 1 in the sweep")
    i = below[0]
    share = mag[i] / (mag[i] - mag[i + 1])
    lf = np.log10(f[i]) + share * (np.log10(f[i + 1]) - np.log10(f[i]))
    out["ugf_hz"] = float(10 ** lf)
    out["pm_deg"] = float(180 + phase[i] + share * (phase[i + 1] - phase[i]))
    past = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if past.size:
        j = past[0]
        share = (phase[j] + 180) / (phase[j] - phase[j + 1])
        out["gm_db"] = float(-(mag[j] + share * (mag[j + 1] - mag[j])))
    return out


def two_pole(s, a0, p1, p2, z):
    """A0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)), poles and zero in rad/s."""
    return a0 * (1 + s / z) / ((1 + s / p1) * (1 + s / p2))


def fit_poles(f, t, ugf):
    """p1, p2 and z (Hz) of the two-pole, one-zero model fitted to t(f) up to 10 x ugf.

    The fit is on the complex logarithm (log magnitude and phase together), frequencies as
    logarithms; z is bounded to 1000 x the band's top, where it no longer shapes the band.
    """
    f, t = np.asarray(f, dtype=float), np.asarray(t, dtype=complex)
    keep = f <= 10 * ugf
    if np.count_nonzero(keep) < 8:
        raise MeasureError("too few points below 10 x UGF for a pole fit")
    f, t = f[keep], t[keep]
    s = 2j * np.pi * f
    log_t = np.log(t)
    log_t.imag = np.unwrap(log_t.imag)
    a0 = abs(t[0])
    low, high = np.log10(f[0] / 100), np.log10(f[-1] * 1000)
    # starting point: p1 where |T| has fallen by 3 dB, p2 near the crossover, z far above
    p1 = f[np.argmax(np.abs(t) < a0 / np.sqrt(2))] if np.any(np.abs(t) < a0 / np.sqrt(2)) else f[0]
    start = np.clip([np.log10(a0), np.log10(p1), np.log10(2 * ugf), high - 0.5], [-3, low, low, low], [12, high, high, high])

    def error(x):
        model = np.log(two_pole(s, 10 ** x[0], *(2 * np.pi * 10 ** x[1:])))
        model.imag = np.unwrap(model.imag)
        diff = model - log_t
        diff.imag -= 2 * np.pi * np.round((diff.imag[0]) / (2 * np.pi))
        return np.concatenate([diff.real, diff.imag])

    result = least_squares(error, start, bounds=([-3, low, low, low], [12, high, high, high]), x_scale=1.0)
    if not result.success:
        raise MeasureError(f"the pole fit did not converge: {result.message}")
    p1, p2 = sorted(10 ** result.x[1:3])
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"p1_hz": float(p1), "p2_hz": float(p2), "z_hz": float(10 ** result.x[3]), "fit_rms": rms}


def figures(table):
    """Every figure of the bench from loop.dat."""
    wave = read_table(table, ["tre", "tim"])
    f, t = wave["frequency"], wave["tre"] + 1j * wave["tim"]
    out = margins(f, t)
    if out["sign_ok"]:
        out |= fit_poles(f, t, out["ugf_hz"])
    return out


def main():
    try:
        env = Env()
        iload = float(os.environ.get("SIGNOFF_ILOAD", "0"))
        boost = float(os.environ.get("SIGNOFF_BOOST", "0"))
        held = "held" if boost else None
        setting = dict(vsup=env.vdd, iload=iload, code=8, b=boost)
        nodesets = settled(env, "loop_settle", boost=held, **setting)
        lines = ["* loop gain at the settled active state", env.header(), f'.include "{env.netlist}"', env.top,
                 params(**setting), *macro(False, "broken", held), *nodesets,
                 ".control", "set num_threads=1", OP_SETUP, "op",
                 "let ref_v = v(xdut.vref)", "let rdy_v = v(xdut.rdy)/v(vdd)", "let vout_op_v = v(vout)",
                 "print ref_v rdy_v vout_op_v",
                 "ac dec 40 0.01 100meg",
                 "let tl = -v(fbd)/v(fbo)", "let tre = real(tl)", "let tim = imag(tl)",
                 "set wr_singlescale", "set wr_vecnames", "wrdata loop.dat tre tim",
                 ".endc", ".end"]
        log = run(env.folder, "loop_ac", "\n".join(lines) + "\n")
        point = values(log, ["ref_v", "rdy_v", "vout_op_v"])
        running({"vref": point["ref_v"], "rdy": point["rdy_v"]}, "the loop's operating point")
        found = figures(env.folder / "loop.dat")
    except MeasureError as error:
        print(f"Error: loop: {error}")
        return 1
    print(f"ref_v = {point['ref_v']:.6g}")
    print(f"vout_op_v = {point['vout_op_v']:.6g}")
    for name in ("sign_ok", "pm_deg", "ugf_hz", "gm_db", "p1_hz", "p2_hz", "z_hz", "fit_rms"):
        if name in found:   # gm_db only when the phase passes -180; margins only with the right sign
            print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
