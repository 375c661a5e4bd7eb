"""pumice.trim_transient (the trim bench's fallback): decks and the reading of results, without a simulator."""
import numpy as np
import pytest

from pumice import MeasureError
from pumice.trim_transient import HOLD_S, RAMP_S, SAVE, SETTLE_S, deck, read_points


class FakeEnv:
    netlist = "cells.spice"
    top = ".subckt ldo_open\n.ends ldo_open"

    def header(self, temp=None):
        return f".temp {temp}"


CHECK_STEPS = [(9, 1.5, 0.0), (9, 1.5, 100e-6), (9, 2.2, 100e-6), (9, 2.2, 0.0)]


def test_check_deck_follows_the_steps():
    lines, points = deck(FakeEnv(), 70.0, CHECK_STEPS)
    text = "\n".join(lines)
    assert ".temp 70.0" in text
    times = [time for time, _ in points]
    assert times[0] == SETTLE_S
    assert np.allclose(np.diff(times), RAMP_S + HOLD_S)
    # the supply ramps to 2.2 V from the second point and is there HOLD_S before the third
    assert f"{times[1]:.9g} 1.5 {times[2] - HOLD_S:.9g} 2.2" in text
    # code 9 = bits 0 and 3 high: those pins held to VDD, the others to VSS, through 1 kOhm
    assert "rt0 VDD TRIM0 1k" in text and "rt1 0 TRIM1 1k" in text and "rt2 0 TRIM2 1k" in text
    assert "rt3 VDD TRIM3 1k" in text
    # the load is a current that starts from none
    assert "iload VOUT 0 pwl(0 0 " in text and "rload" not in text


def test_nominal_deck_holds_a_resistive_load():
    lines, points = deck(FakeEnv(), 27.0, [(8, 1.8, 10e-6)])
    text = "\n".join(lines)
    assert "rload VOUT 0 120000" in text and "iload" not in text
    assert "rt3 VDD TRIM3 1k" in text and "rt0 0 TRIM0 1k" in text
    assert points == [(SETTLE_S, (8, 1.8, 10e-6))]


def test_one_code_a_transient():
    with pytest.raises(MeasureError, match="one trim code"):
        deck(FakeEnv(), 27.0, [(7, 1.8, 10e-6), (8, 1.8, 10e-6)])


def write_table(path, t, columns):
    rows = "\n".join(" ".join(f"{v:.9e}" for v in row) for row in zip(t, *columns))
    path.write_text(" ".join(["time", *SAVE]) + "\n" + rows + "\n")


def test_points_read_vout_as_simulated_and_corrected(tmp_path):
    t = np.linspace(0, 1.2e-3, 2401)
    vref = np.full_like(t, 0.6)
    vreff = np.full_like(t, 0.603)          # 0.5 % left by the speed-up
    vout = np.where(t < 1.0e-3, 1.206, 1.2261)
    rdy = vdd = np.full_like(t, 1.8)
    write_table(tmp_path / "p.dat", t, [vout, vref, vreff, rdy, vdd])
    found = read_points(tmp_path / "p.dat", [(0.8e-3, None), (1.15e-3, None)])
    # VOUT as simulated, and with the 0.5 % residual of VREFF taken out
    assert [vout for vout, _, _ in found] == pytest.approx([1.206, 1.2261])
    assert [corr for _, corr, _ in found] == pytest.approx([1.2, 1.22])
    assert [offset for _, _, offset in found] == pytest.approx([0.5, 0.5])


def test_a_point_still_moving_fails(tmp_path):
    t = np.linspace(0, 1.2e-3, 2401)
    vout = 1.2 + 0.1 * np.exp(-t / 0.3e-3)    # 7 mV off at 0.8 ms, 1.3 mV move in the last 50 us
    write_table(tmp_path / "p.dat", t, [vout, np.full_like(t, 0.6), np.full_like(t, 0.6), np.full_like(t, 1.8), np.full_like(t, 1.8)])
    with pytest.raises(MeasureError, match="not settled"):
        read_points(tmp_path / "p.dat", [(0.8e-3, None)])


def test_a_reference_that_has_not_started_fails(tmp_path):
    t = np.linspace(0, 1.2e-3, 2401)
    write_table(tmp_path / "p.dat", t, [np.full_like(t, 0.01), np.full_like(t, 0.05), np.full_like(t, 0.05), np.zeros_like(t), np.full_like(t, 1.8)])
    with pytest.raises(MeasureError, match="not started"):
        read_points(tmp_path / "p.dat", [(0.8e-3, None)])
