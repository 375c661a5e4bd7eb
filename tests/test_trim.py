"""pumice.trim and pumice.spice: decks, raw files and the reading of results, without a simulator."""
import re

import pytest

from pumice import MeasureError, trim
from pumice.spice import last_point
from pumice.trim import CHECK_STEPS, STEP, SWEEP_V, choose_code, dc_points, deck, plan, points


class FakeEnv:
    netlist = "cells.spice"
    top = ".subckt ldo_open\n.ends ldo_open"
    folder = None

    def header(self, temp=None):
        return f"* models\n.temp {temp}"


NODESETS = [".nodeset v(vout)=1.2", ".nodeset v(xdut.vref)=0.54"]


def test_nominal_deck_is_the_operating_point_at_code_8():
    text = "\n".join(deck(FakeEnv(), 27.0, 8, [(1.8, 10e-6)], NODESETS))
    assert ".temp 27.0" in text and ".param vsup=1.8 iload=1e-05 code=8" in text
    assert "\nop\n" in text and "\ndc " not in text and "ichk" not in text
    # the direct iteration may run to 1000 iterations from the .nodeset
    assert "itl1=1000" in text
    # every node starts from the settled state; the values are scalars of the operating point
    assert ".nodeset v(vout)=1.2" in text and "let p0_vout = v(vout)\n" in text


def test_check_deck_sweeps_the_supply_from_the_nominal_one_at_each_load():
    text = "\n".join(deck(FakeEnv(), 70.0, 9, list(CHECK_STEPS), NODESETS))
    assert ".temp 70.0" in text and "code=9" in text and "iload=1e-09" in text
    assert "ichk VOUT 0 dc 0" in text
    sweeps = re.findall(r"alter ichk dc = (\S+)\ndc vdd (\S+) (\S+) (\S+)\n", text)
    assert [(float(i), float(a), float(b), float(s)) for i, a, b, s in sweeps] == [
        (0.0, 1.8, 1.5, -SWEEP_V), (100e-6, 1.8, 1.5, -SWEEP_V), (100e-6, 1.8, 2.2, SWEEP_V), (0.0, 1.8, 2.2, SWEEP_V)]
    # each point is the sweep's last value
    assert "let p3_vout = v(vout)[length(v(vout)) - 1]" in text
    assert "\nop\n" not in text


def test_checks_span_the_corners_of_use_at_the_chosen_code():
    checks = plan(9)
    points = {(temp, vsup, iload) for temp, _, steps in checks for vsup, iload in steps}
    assert points == {(t, v, i) for t in (0.0, 70.0) for v in (1.5, 2.2) for i in (0.0, 100e-6)}
    assert {code for _, code, _ in checks} == {9}


LOG = """p0_vout = 1.2061e+00
p0_vref = 6.0000e-01
p0_vreff = 6.0300e-01
p0_rdy = 1.5000e+00
p0_vdd = 1.5000e+00
"""


def fake_run(log):
    def run(folder, name, text, minutes=30):
        return log
    return run


def test_points_read_vout_as_simulated_and_corrected(monkeypatch):
    monkeypatch.setattr(trim, "run", fake_run(LOG))
    ((vout, corrected, offset),) = points(FakeEnv(), "t", 0.0, 8, [(1.5, 0.0)], NODESETS)
    # VOUT as simulated, and with VREFF's 0.5 % offset from VREF taken out; the offset itself
    assert vout == pytest.approx(1.2061) and corrected == pytest.approx(1.2061 * 0.6 / 0.603)
    assert offset == pytest.approx(0.5)


def test_a_point_at_the_wrong_supply_fails(monkeypatch):
    monkeypatch.setattr(trim, "run", fake_run(LOG))
    with pytest.raises(MeasureError, match="not 2.2 V"):
        dc_points(FakeEnv(), "t", 0.0, 8, [(2.2, 0.0)], NODESETS)


def test_a_reference_that_has_not_started_fails(monkeypatch):
    monkeypatch.setattr(trim, "run", fake_run(LOG.replace("p0_rdy = 1.5000e+00", "p0_rdy = 0.0")))
    with pytest.raises(MeasureError, match="not started"):
        dc_points(FakeEnv(), "t", 0.0, 8, [(1.5, 0.0)], NODESETS)


def test_a_missing_value_fails(monkeypatch):
    monkeypatch.setattr(trim, "run", fake_run(LOG.replace("p0_vreff = 6.0300e-01\n", "")))
    with pytest.raises(MeasureError, match="p0_vreff"):
        dc_points(FakeEnv(), "t", 0.0, 8, [(1.5, 0.0)], NODESETS)


def test_code_by_the_divider_law():
    assert choose_code(1.2) == 8
    # three steps low: code 11 brings it to 1.2 V exactly
    assert choose_code(1.2 / (1 + 3 * STEP)) == 11
    # 1.25 V is 2.8 steps high: code 5 (a swapped sign would give 11, a doubled step 7)
    assert choose_code(1.25) == 5
    # nearest, not truncated: 2.6 steps low gives 11, 2.4 steps low gives 10
    assert choose_code(1.2 / (1 + 2.6 * STEP)) == 11
    assert choose_code(1.2 / (1 + 2.4 * STEP)) == 10


def test_code_clips_at_the_ends_of_the_range():
    assert choose_code(1.0) == 15
    assert choose_code(1.5) == 0


@pytest.mark.parametrize("bad", [0.0, -1.2, float("nan"), float("inf")])
def test_no_code_without_a_reading(bad):
    with pytest.raises(MeasureError):
        choose_code(bad)


RAW = """Title: test
Plotname: Transient Analysis
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vout)\tvoltage
\t2\tv(n.x1.m1#bi)\tvoltage
Values:
 0\t1.0e-3
\t1.10
\t0.5
 1\t1.1e-3
\t1.20
\t0.7
"""


def test_last_point_takes_the_last_time_and_circuit_nodes_only(tmp_path):
    (tmp_path / "r.raw").write_text(RAW)
    assert last_point(tmp_path / "r.raw") == {"vout": 1.20}


def test_a_cut_raw_file_fails(tmp_path):
    (tmp_path / "r.raw").write_text(RAW.rsplit("\t0.7", 1)[0])
    with pytest.raises(MeasureError):
        last_point(tmp_path / "r.raw")
    with pytest.raises(MeasureError):
        last_point(tmp_path / "missing.raw")


def test_a_deck_without_dc_solution_falls_back_to_a_transient(monkeypatch):
    def no_dc(folder, name, text, minutes=30):
        raise MeasureError("ngspice failed on t: Note: Transient op started; see t.log")
    taken = []
    monkeypatch.setattr(trim, "run", no_dc)
    monkeypatch.setattr(trim.trim_transient, "points",
                        lambda env, name, temp, code, steps: taken.append((name, temp, code, steps)) or [(1.2, 1.2, 0.0)])
    # VOUT from the transient; no VREFF offset, which a transient does not give as a DC figure
    assert points(FakeEnv(), "t", 70.0, 9, [(1.5, 0.0)], NODESETS) == [(1.2, 1.2, None)]
    assert taken == [("t_tran", 70.0, 9, [(1.5, 0.0)])]
