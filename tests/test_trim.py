"""pumice.trim and pumice.spice: decks, raw files and the reading of results, without a simulator."""
import pytest

from pumice import MeasureError
from pumice.spice import last_point
from pumice.trim import CHECKS, deck, results


class FakeEnv:
    netlist = "cells.spice"
    top = ".subckt ldo_open\n.ends ldo_open"

    def header(self, temp=None):
        return f".temp {temp}"


def test_deck_sets_every_point_at_its_temperature():
    points = [dict(code=code, vsup=1.8, iload=10e-6) for code in (0, 15)]
    text = deck(FakeEnv(), 70.0, [".nodeset v(vout)=1.2"], points)
    assert text.count("\nop\n") == 2
    assert "alterparam code=15" in text and ".temp 70.0" in text and ".nodeset v(vout)=1.2" in text


def test_checks_span_the_corners_of_use():
    assert {(p["temp"], p["vsup"], p["iload"]) for p in CHECKS} == {(t, v, i) for t in (0.0, 70.0) for v in (1.5, 2.2) for i in (0.0, 100e-6)}


def test_results_read_each_point():
    log = "vout_0 = 1.19\nvref_0 = 0.6\nrdy_0 = 1.0\nvout_1 = 1.25\nvref_1 = 0.61\nrdy_1 = 0.99\n"
    assert [p["vout"] for p in results(log, 2)] == [1.19, 1.25]


def test_a_reference_that_has_not_started_fails():
    with pytest.raises(MeasureError, match="not started"):
        results("vout_0 = 0.01\nvref_0 = 0.0\nrdy_0 = 0.0\n", 1)


def test_a_point_without_operating_point_reads_as_none():
    found = results("vout_0 = 1.2\nvref_0 = 0.6\nrdy_0 = 1\n", 2)
    assert found[0]["vout"] == 1.2 and found[1] is None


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
