"""Fit of the Verilog-A model's parameters (model/ldo.va) from block benches of the transistor netlists.

Each fit reads one block bench's record at one corner and returns parameters of model/ldo.va with
their units there. The whole macro's wake, which the model is judged on, is never read here.

  reference(...)   ldo_vref + ldo_filter + ldo_speedup (pumice.model, bench 'refpath'):
                   VREF0, KLINE, TAU_REF, T_RDY, VTRIP, SLEW, E0, VW, T_HOLD, IPD (share), ISB
  speedup(...)     VREFF's charge after RDY, d vf/dt = SLEW lg((err - E0) / 2 VW) lg(err / 0.2 mV),
                   err = vr - vf: SLEW, E0, VW, and the misfit SPEEDUP_FIT_PCT
  loop(...)        ldo_vref (bias) + ldo_ota + ldo_pass + ldo_divider + ldo_pgood (bench 'loop'):
                   BETA8, SR, KBOOST, WU, KWU, GP, VDEAD, RDIV, IBLEED, TAU_BOOST, TH_RISE, T_PGR,
                   RLOAD, IACT, IBOOST, IPD (share)
  loop_start(...)  VOUT's rise in BOOST from OFF's fall, the loop equations of ldo.va: SR, WU, GP, VDEAD
  dropout(...)     ldo_pass with its gate at VSS and 100 uA (bench 'dropout'): RON

Every function raises FitError on a record that can't give its parameters (missing, garbled, no
event, a fit that does not converge), never a guess.
"""
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares

COUT = 200e-12     # F, the macro's output cap_cmim (design value; GP is fitted against it)
TH_RISE, TH_FALL = 0.95, 0.92   # ldo_pgood's designed trips, shares of the nominal VOUT


class FitError(ValueError):
    """A bench record from which a parameter can't be fitted."""


def _lg(x, w):
    return 0.5 * (1.0 + np.tanh(x / w))


def _series(record, names):
    """The arrays of a record ({name: array}), checked: same length, finite, time increasing."""
    if not isinstance(record, dict):
        raise FitError("a bench record is a mapping of names to arrays")
    out = {}
    for name in ["time", *names]:
        if name not in record:
            raise FitError(f"the record has no {name}")
        value = np.asarray(record[name], dtype=float)
        if value.ndim != 1 or value.size < 10:
            raise FitError(f"{name}: fewer than 10 points")
        if not np.all(np.isfinite(value)):
            raise FitError(f"{name}: a value is not finite")
        out[name] = value
    if len({value.size for value in out.values()}) != 1:
        raise FitError("the record's columns differ in length")
    if np.any(np.diff(out["time"]) <= 0):
        raise FitError("time does not increase")
    return out


def _cross(t, y, level, rising=True, after=0.0):
    """First time after `after` at which y passes level, interpolated."""
    past = (y - level) if rising else (level - y)
    index = np.nonzero((t >= after) & (past >= 0))[0]
    if index.size == 0:
        raise FitError(f"the waveform never {'rises above' if rising else 'falls below'} {level:g} after {after:g} s")
    i = index[0]
    if i == 0 or t[i - 1] < after:
        return float(t[i])
    share = -past[i - 1] / (past[i] - past[i - 1])
    return float(t[i - 1] + share * (t[i] - t[i - 1]))


def _mean(t, y, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"no points between {start:g} and {stop:g} s")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def _at(t, y, when):
    if when < t[0] or when > t[-1]:
        raise FitError(f"{when:g} s lies outside the record")
    return float(np.interp(when, t, y))


# ---- the speed-up --------------------------------------------------------------------------------

T_PULL = 5e-6      # s, the hold's pull of VREFF onto VREF within 5 mV (model constant, not fitted)


def injection(err, slew, e0, vw):
    """VREFF's slope (V/s) at an error err = VREF - VREFF (V) while the speed-up injects: the
    comparator pair (25 units on VREF, 1 on VREFF) hands the injection mirror the share
    1 / (1 + exp(-(err - e0) / vw)) of its tail, e0 = vw ln 25 at the pair's balance; the injection
    ends smoothly as err crosses 0 (the comparator's trip, 0.2 mV wide), and the hold then pulls VREFF
    onto VREF both ways with T_PULL once it is within about 5 mV."""
    return slew * _lg(err - e0, 2 * vw) * _lg(err, 2e-4) + err / T_PULL * (1 - _lg(abs(err) - 5e-3, 1e-3))


def speedup_response(t, vr, t0, vf0, slew, e0, vw):
    """VREFF from t0 on: d vf/dt = injection(vr(t) - vf), vr given as samples over t."""
    def rate(time, state):
        return [injection(np.interp(time, t, vr) - state[0], slew, e0, vw)]
    keep = t >= t0
    solution = solve_ivp(rate, (t0, t[keep][-1]), [vf0], t_eval=t[keep], method="LSODA", max_step=0.5e-6,
                         rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise FitError(f"the speed-up's equation did not integrate: {solution.message}")
    return solution.y[0]


def speedup(t, vr, vreff, t_rdy, window=None):
    """SLEW (V/s), E0 (V) and VW (V) of VREFF's charge from RDY's rise at t_rdy, over `window` s after
    it (until VREFF is within 0.1 % of VREF and 5 us more, unless given); SPEEDUP_FIT_PCT, the rms
    misfit over that window in % of VREF, tells how well the model's law describes the block."""
    t, vr, vreff = (np.asarray(a, dtype=float) for a in (t, vr, vreff))
    after = t >= t_rdy
    if np.count_nonzero(after) < 10:
        raise FitError("too few points after RDY")
    err = np.abs(vr - vreff) / np.maximum(np.abs(vr), 1e-3)
    if window is None:
        t_in = _cross(t, -err, -1e-3, rising=True, after=t_rdy)
        window = t_in - t_rdy + 5e-6
    keep = after & (t <= t_rdy + window)
    tk, vrk, vfk = t[keep], vr[keep], vreff[keep]
    if tk.size < 10:
        raise FitError("too few points in the speed-up's window")
    rise = vfk[-1] - vfk[0]
    scale = float(np.max(np.abs(vrk)))
    if rise < 0.1 * scale:
        raise FitError("VREFF does not charge after RDY")
    # start: the 0-30 % slope (full injection), the pair's balance at 25:1 with n UT of 40 mV
    lo, hi = vfk[0] + 0.05 * rise, vfk[0] + 0.3 * rise
    t_lo, t_hi = _cross(tk, vfk, lo), _cross(tk, vfk, hi)
    slew0 = (hi - lo) / max(t_hi - t_lo, 1e-9)
    p0 = np.log([slew0, 0.13, 0.04])
    bounds = (np.log([1e2, 1e-3, 3e-3]), np.log([1e8, 0.5, 0.3]))

    def residual(p):
        slew, e0, vw = np.exp(p)
        return (speedup_response(tk, vrk, tk[0], vfk[0], slew, e0, vw) - vfk) / (0.01 * scale)

    result = least_squares(residual, np.clip(p0, bounds[0], bounds[1]), bounds=bounds, diff_step=1e-3)
    if not result.success:
        raise FitError(f"the speed-up's fit did not converge: {result.message}")
    rms = math.sqrt(np.mean(result.fun ** 2))        # in % of VREF
    if rms > 10:
        raise FitError(f"the speed-up's fit misses VREFF by {rms:.1f} % of VREF rms: no charge of the model's kind")
    slew, e0, vw = np.exp(result.x)
    return {"SLEW": float(slew), "E0": float(e0), "VW": float(vw), "SPEEDUP_FIT_PCT": rms}


# ---- the reference path --------------------------------------------------------------------------

def reference(record, t_enr, t_line, dv_line, t_fall):
    """Parameters of the reference, RDY, speed-up and their currents from the bench 'refpath':
    ENR rises at t_enr; VDD steps up by dv_line at t_line (20 us ramp) and holds until t_fall, when
    it starts a slow fall (VTRIP is VDD where RDY falls).
    Columns: time, vdd, vref, vreff, rdy, arm (ARM, which DONE clears), idd (the three blocks' supply
    current, A, positive)."""
    r = _series(record, ["vdd", "vref", "vreff", "rdy", "arm", "idd"])
    t = r["time"]
    vsup = _at(t, r["vdd"], t_enr)
    half = 0.5 * vsup
    t_rdy = _cross(t, r["rdy"], half, True, t_enr)
    vref0 = _at(t, r["vref"], t_line - 1e-6)
    if not 0.2 < vref0 < 1.0:
        raise FitError(f"VREF is {vref0:g} V before the line step: the reference has not started")
    t90 = _cross(t, r["vref"], 0.9 * vref0, True, t_enr)
    vref1 = _at(t, r["vref"], t_fall - 1e-6)
    fit = {"VREF0": vref0, "VDDF": vsup, "KLINE": (vref1 - vref0) / (dv_line * vref0),
           "TAU_REF": (t90 - t_enr) / math.log(10.0), "T_RDY": t_rdy - t_enr}
    t_rfall = _cross(t, r["rdy"], 0.5 * _at(t, r["vdd"], t_fall), False, t_fall)
    fit["VTRIP"] = _at(t, r["vdd"], t_rfall)
    fit.update(speedup(t, r["vref"], r["vreff"], t_rdy))
    try:
        fit["T_HOLD"] = _cross(t, r["arm"], half, False, t_rdy) - t_rdy
    except FitError:
        raise FitError("ARM never falls: the speed-up's hold does not end in the record") from None
    fit["IPD_REF"] = _mean(t, r["idd"], t_enr - 10e-6, t_enr - 0.5e-6)
    fit["ISB"] = _mean(t, r["idd"], t_line - 15e-6, t_line - 1e-6) - fit["IPD_REF"]
    return fit


# ---- the loop ------------------------------------------------------------------------------------

def loop_response(t, vf, vdd, t0, p, rdiv, ibleed, ron, cout=COUT):
    """VOUT from OFF's fall at t0 in BOOST, by the loop equations of model/ldo.va (RLOAD left out):
    y from -VDEAD at slew SR, integrator WU; ip = min(GP (y - vo), (VDD - vo) / RON), >= 0;
    cout d vo/dt = ip - vo / rdiv - ibleed lg((vo - 0.1) / 20 mV). p: SR, WU, GP, VDEAD, BETA."""
    sr, wu, gp, vdead, beta = p

    def rate(time, s):
        y, vo = s
        idrv, ilim = gp * (y - vo), max(vdd - vo, 0.0) / ron
        ip = 0.5 * (idrv + ilim - math.sqrt((idrv - ilim) ** 2 + 1e-16))
        ip = 0.5 * (ip + math.sqrt(ip * ip + 1e-18))
        e = np.interp(time, t, vf) - beta * vo
        ylim = vo + ilim / gp + 0.05
        windup = 0.5 * ((y - ylim) + math.sqrt((y - ylim) ** 2 + 1e-6)) / 1e-6
        return [sr * math.tanh(wu * e / (beta * sr)) - windup,
                (ip - vo / rdiv - ibleed * 0.5 * (1 + math.tanh((vo - 0.1) / 0.02))) / cout]
    keep = t >= t0
    solution = solve_ivp(rate, (t0, t[keep][-1]), [-vdead, 0.0], t_eval=t[keep], method="LSODA",
                         max_step=0.2e-6, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise FitError(f"the loop's equations did not integrate: {solution.message}")
    return solution.y[1]


def loop_start(t, vout, vf, vdd, t0, t1, beta, rdiv, ibleed, ron, cout=COUT):
    """SR (V/s), WU (rad/s), GP (S) and VDEAD (V) of the boosted loop from VOUT's rise between OFF's
    fall (t0) and t1 (PG's rise: the boost still full), VREFF given as samples."""
    t, vout, vf = (np.asarray(a, dtype=float) for a in (t, vout, vf))
    keep = (t >= t0) & (t <= t1)
    tk, vk, vfk = t[keep], vout[keep], vf[keep]
    if tk.size < 20:
        raise FitError("too few points between OFF's fall and PG")
    final = float(vfk[-1] / beta)
    if vk[-1] < 0.5 * final:
        raise FitError(f"VOUT reaches only {vk[-1]:g} V of {final:g} V before PG")
    t20, t80 = _cross(tk, vk, 0.2 * final), _cross(tk, vk, 0.8 * final)
    sr0 = 0.6 * final / max(t80 - t20, 1e-9)
    dead0 = max(t20 - t0 - 0.2 * final / sr0, 0.2e-6) * sr0
    p0 = [math.log(sr0), math.log(sr0 / (0.05 * final)), math.log(2e-5), math.log(dead0)]

    def residual(p):
        q = [math.exp(p[0]), math.exp(p[1]), math.exp(p[2]), math.exp(p[3]), beta]
        return (loop_response(tk, vfk, vdd, tk[0], q, rdiv, ibleed, ron, cout) - vk) / (0.01 * final)

    result = least_squares(residual, p0, diff_step=1e-3, max_nfev=200)
    rms = math.sqrt(np.mean((result.fun * 0.01 * final) ** 2))
    if rms > 0.02 * final:
        raise FitError(f"the loop's fit misses VOUT by {rms * 1e3:.1f} mV rms")
    sr, wu, gp, vdead = (math.exp(x) for x in result.x)
    return {"SR_BOOST": sr, "WU_BOOST": wu, "GP": gp, "VDEAD": vdead}


def loop(record, t_enr, t_load, iload_step, ron):
    """Parameters of the loop, the pass device's output, the boost and PG from the bench 'loop'.
    Columns: time, vdd, vref, vreff, rdy, vout, pg, idiv (divider current), iota (amplifier
    supply), iloop (pass device and PG supply), all currents positive into the blocks. ENR and ENA
    rise at t_enr; a load of iload_step A is added at t_load.
    PG: TH_RISE and TH_FALL are ldo_pgood's designed trips (95 % and 92 % of the nominal VOUT, held by
    its own bench benches/blocks/pgood_thresholds.sp); T_PGR is fitted as the time from VOUT's
    crossing of TH_RISE to PG's rise on the boosted ramp, so it holds the comparator's delay too."""
    r = _series(record, ["vdd", "vref", "vreff", "rdy", "vout", "pg", "idiv", "iota", "iloop"])
    t = r["time"]
    vsup = float(r["vdd"][-1])
    half = 0.5 * vsup
    t_off = _cross(t, r["rdy"], half, True, t_enr)
    t_pg = _cross(t, r["pg"], half, True, t_off)
    vref = _at(t, r["vref"], t_load - 2e-6)
    vfin = _at(t, r["vout"], t_load - 2e-6)
    if not 0.5 < vfin < vsup:
        raise FitError(f"VOUT is {vfin:g} V before the load step: the loop does not regulate")
    beta = _at(t, r["vreff"], t_load - 2e-6) / vfin
    t_th = _cross(t, r["vout"], TH_RISE * vfin, True, t_off)
    fit = {"BETA8": beta, "TH_RISE": TH_RISE, "TH_FALL": TH_FALL, "T_PGR": max(t_pg - t_th, 1e-8)}
    fit["RDIV"] = vfin / _at(t, r["idiv"], t_load - 2e-6)
    ib_full = _at(t, r["idiv"], t_pg - 1e-6) - _at(t, r["vout"], t_pg - 1e-6) / fit["RDIV"]
    if ib_full <= 0:
        raise FitError("no bleeder current in BOOST")
    fit["IBLEED"] = ib_full
    # the boost's decay after PG: the bleeder from 50 % to 50 %/e of its full value
    bleed = r["idiv"] - r["vout"] / fit["RDIV"]
    t50 = _cross(t, -bleed, -0.5 * ib_full, True, t_pg)
    t18 = _cross(t, -bleed, -0.5 * ib_full / math.e, True, t50)
    fit["TAU_BOOST"] = t18 - t50
    # the boosted loop's start
    fit.update(loop_start(t, r["vout"], r["vreff"], vsup, t_off, t_pg, beta, fit["RDIV"], ib_full, ron))
    # boost factor: the amplifier's supply current boosted (before PG) against settled (before the step)
    i_ota_b, i_ota = _at(t, r["iota"], t_pg - 1e-6), _mean(t, r["iota"], t_load - 12e-6, t_load - 2e-6)
    if i_ota <= 0 or i_ota_b <= i_ota:
        raise FitError("the amplifier's current does not rise in BOOST")
    k = i_ota_b / i_ota
    fit["KBOOST"] = fit["KWU"] = k
    fit["SR"], fit["WU"] = fit["SR_BOOST"] / k, fit["WU_BOOST"] / k
    fit["IACT"] = i_ota + _mean(t, r["iloop"] - r["idiv"], t_load - 12e-6, t_load - 2e-6)
    fit["IBOOST"] = i_ota_b - i_ota
    fit["IPD_LOOP"] = _mean(t, r["iota"] + r["iloop"] - r["idiv"], t_enr - 10e-6, t_enr - 0.5e-6)
    vload = _at(t, r["vout"], t[-1])
    fit["RLOAD"] = max((vfin - vload) / iload_step, 0.0)
    return fit


def dropout(vdd, vout, iout):
    """RON (Ohm) of the pass device fully on: (VDD - VOUT) / I at the bench's 100 uA."""
    values = [vdd, vout, iout]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise FitError("the dropout bench gave no number")
    if iout <= 0 or not 0 < vout < vdd:
        raise FitError(f"VOUT {vout:g} V at {iout:g} A from {vdd:g} V is no dropout point")
    return {"RON": (vdd - vout) / iout}
