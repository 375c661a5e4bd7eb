"""Settling of a waveform towards a DC value, and the DC values of a settled record.

The DC value is given to the settling functions, never taken from the end of their window: a
waveform that has not settled by the end of its window must fail, not define its own target.
dc_point gives those DC values from a separate, settled part of a record (doc/design.md, 'DC values').
"""
import numpy as np

from . import MeasureError


def _check(t, y):
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 3:
        raise MeasureError("a waveform needs matching time and value arrays of 3 points or more")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(y)):
        raise MeasureError("time must increase and every value be finite")
    return t, y


def crossing(t, y, level, rising=True, after=None):
    """The first time at or after `after` at which y is past `level` in the given direction,
    interpolated between the samples on either side of the crossing."""
    t, y = _check(t, y)
    start = t[0] if after is None else after
    past = (y - level) if rising else (level - y)
    for index in np.nonzero(t >= start)[0]:
        if past[index] < 0:
            continue
        if index == 0 or past[index - 1] >= 0:
            return float(t[index])
        share = -past[index - 1] / (past[index] - past[index - 1])
        return float(max(t[index - 1] + share * (t[index] - t[index - 1]), start))
    raise MeasureError(f"the waveform never {'rises above' if rising else 'falls below'} {level:g} after {start:g} s")


def stays_from(t, y, level, start, above=True):
    """The time from which y stays above (or below) `level` to the end of the record, at or after start.

    Raises MeasureError when the last sample is on the wrong side.
    """
    t, y = _check(t, y)
    wrong = (y < level) if above else (y > level)
    wrong &= t >= start
    if wrong[-1]:
        raise MeasureError(f"the waveform ends {'below' if above else 'above'} {level:g}")
    late = np.nonzero(wrong)[0]
    return float(start if late.size == 0 else t[late[-1] + 1])


def settling_time(t, y, final, tol, start):
    """Time from `start` until y enters final +- tol*|final| and stays there to the end of the record.

    Raises MeasureError if the last sample lies outside the band (not settled in the window) or if
    the band is entered only after the record ends.
    """
    t, y = _check(t, y)
    if tol <= 0 or final == 0:
        raise MeasureError("settling needs a positive tolerance and a non-zero final value")
    band = tol * abs(final)
    outside = np.abs(y - final) > band
    outside &= t >= start
    if outside[-1]:
        raise MeasureError(f"not settled within {tol:.2%} of {final:g} by the end of the record ({t[-1]:g} s)")
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # interpolate the entry into the band between the last sample outside and the next one inside
    y0, y1 = y[last] - final, y[last + 1] - final
    edge = band if y0 > 0 else -band
    share = (edge - y0) / (y1 - y0) if y1 != y0 else 1.0
    return t[last] + min(max(share, 0.0), 1.0) * (t[last + 1] - t[last]) - start


def time_constant(t, y, final, start, low=0.5, high=0.05):
    """The time constant of an exponential approach to `final`, fitted after `start`.

    Fits ln|y - final| against time over the part of the record where the remaining error lies between
    `low` and `high` of the initial error (a straight line for a single pole); returns tau in seconds.
    """
    t, y = _check(t, y)
    keep = t >= start
    t, error = t[keep], np.abs(y[keep] - final)
    if t.size < 3 or error[0] == 0:
        raise MeasureError("no approach to the final value after the start")
    share = error / error[0]
    fit = (share <= low) & (share >= high)
    if np.count_nonzero(fit) < 3:
        raise MeasureError("too few points between the fit limits for a time constant")
    slope = np.polyfit(t[fit], np.log(error[fit]), 1)[0]
    if slope >= 0:
        raise MeasureError("the error does not decay")
    return -1.0 / slope


def dc_point(t, vout, vref, vreff, at, window=100e-6, flat=5e-4):
    """DC values of VREF, VREFF and VOUT from a record of the settled active state, read at `at`.

    The reference filter passes DC, so VREFF's DC value is VREF's; what VREFF still lacks at `at` is
    the speed-up's residual, which the filter removes only over tens of milliseconds. The loop holds
    the divider's tap at VREFF, so VOUT is proportional to VREFF and its DC value is
    VOUT x VREF / VREFF (an amplifier offset Vos adds an error of Vos x (VOUT/VREFF) x the residual,
    below 0.1 mV here). Both VREF and VOUT must be flat over the `window` before `at`, within `flat`
    of their value: a record that still moves there has no DC value to give.
    Returns vref, vreff_dc (= vref), vout_dc, and vreff and vout as read, with residual = VREFF/VREF - 1.
    """
    t, vout = _check(t, vout)
    _, vref = _check(t, vref)
    _, vreff = _check(t, vreff)
    if at > t[-1] or at - window < t[0]:
        raise MeasureError(f"the record ({t[0]:g} to {t[-1]:g} s) does not hold the window before {at:g} s")
    values = {}
    for name, y in (("vref", vref), ("vreff", vreff), ("vout", vout)):
        inside = (t >= at - window) & (t <= at)
        now = float(np.interp(at, t, y))
        if now <= 0:
            raise MeasureError(f"{name} is {now:g} V at {at:g} s: nothing to read a DC value from")
        spread = float(np.max(np.abs(y[inside] - now))) if np.any(inside) else 0.0
        if name != "vreff" and spread > flat * now:
            raise MeasureError(f"{name} moves {spread / now:.3%} in the {window * 1e6:g} us before {at:g} s: not settled")
        values[name] = now
    return {"vref": values["vref"], "vreff_dc": values["vref"],
            "vout_dc": values["vout"] * values["vref"] / values["vreff"],
            "vreff": values["vreff"], "vout": values["vout"], "residual": values["vreff"] / values["vref"] - 1}


def worst(figures):
    """The (name, value) with the largest magnitude; ties go to the first given."""
    if not figures:
        raise MeasureError("no figures to pick the worst of")
    items = list(figures.items())
    for name, value in items:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return max(items, key=lambda item: abs(item[1]))
