"""pumice.settle against waveforms with known answers."""
import math

import numpy as np
import pytest

from pumice import MeasureError
from pumice.settle import crossing, settling_time, stays_from, time_constant, worst

TAU = 8.6e-6
T0 = 20e-6


def approach(final=0.6, tau=TAU, start=T0, end=200e-6, points=20001, rising=True):
    t = np.linspace(0, end, points)
    step = np.where(t >= start, 1 - np.exp(-(t - start) / tau), 0.0)
    y = final * step if rising else final * (2 - step)
    return t, y


def test_time_constant_of_a_single_pole():
    t, y = approach()
    assert time_constant(t, y, 0.6, T0) == pytest.approx(TAU, rel=0.01)


def test_time_constant_tells_a_factor_of_two():
    t, y = approach(tau=2 * TAU)
    assert time_constant(t, y, 0.6, T0) == pytest.approx(2 * TAU, rel=0.01)


def test_two_percent_time_is_tau_ln_50():
    t, y = approach()
    assert settling_time(t, y, 0.6, 0.02, T0) == pytest.approx(TAU * math.log(50), rel=0.005)


def test_settling_from_above_is_the_same_time():
    t, y = approach(rising=False)
    assert settling_time(t, y, 0.6, 0.02, T0) == pytest.approx(TAU * math.log(50), rel=0.005)


def test_a_late_excursion_restarts_the_settling():
    t, y = approach()
    y = y.copy()
    y[(t > 150e-6) & (t < 151e-6)] = 0.5
    assert settling_time(t, y, 0.6, 0.02, T0) == pytest.approx(151e-6 - T0, abs=0.05e-6)


def test_not_settled_by_the_end_fails():
    t, y = approach(tau=100e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settling_time(t, y, 0.6, 0.02, T0)


def test_a_wrong_final_value_is_not_taken_from_the_record():
    t, y = approach()
    with pytest.raises(MeasureError):
        settling_time(t, y, 0.7, 0.02, T0)


def test_crossing_direction_matters():
    t, y = approach()
    rise = crossing(t, y, 0.3, rising=True)
    assert rise == pytest.approx(T0 + TAU * math.log(2), rel=1e-3)
    with pytest.raises(MeasureError):
        crossing(t, y, 0.3, rising=False, after=rise + 1e-6)


def test_stays_from_finds_the_last_entry():
    t = np.linspace(0, 10, 11)
    y = np.array([0, 0, 1, 1, 0, 1, 1, 1, 1, 1, 1], dtype=float)
    assert stays_from(t, y, 0.5, 0.0) == 5.0
    with pytest.raises(MeasureError):
        stays_from(t, 1 - y, 0.5, 0.0)


def test_worst_in_both_orders():
    # the largest magnitude negative, then positive, each given in both orders
    assert worst({"a": 1.0, "b": -2.5, "c": 2.0}) == ("b", -2.5)
    assert worst({"c": 2.0, "b": -2.5, "a": 1.0}) == ("b", -2.5)
    assert worst({"a": -1.0, "b": 2.5, "c": -2.0}) == ("b", 2.5)
    assert worst({"c": -2.0, "b": 2.5, "a": -1.0}) == ("b", 2.5)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": float("nan")})


def test_mismatched_arrays_fail():
    with pytest.raises(MeasureError):
        settling_time([0, 1, 2], [0, 1], 1.0, 0.02, 0)
