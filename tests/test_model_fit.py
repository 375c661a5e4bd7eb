"""model/fit.py on synthetic bench records with known parameters, and on broken records."""
import math

import numpy as np
import pytest

from model import fit
from model.fit import FitError


def speedup_record(slew=6e4, e0=0.12, vw=0.04, vref=0.54, t_rdy=50e-6):
    t = np.linspace(0, 400e-6, 8001)
    vr = np.full_like(t, vref)
    vf = np.zeros_like(t)
    after = t >= t_rdy
    vf[after] = fit.speedup_response(t[after], vr[after], t_rdy, 0.0, slew, e0, vw)
    return t, vr, vf


def test_speedup_returns_its_parameters():
    t, vr, vf = speedup_record()
    found = fit.speedup(t, vr, vf, 50e-6)
    assert found["SLEW"] == pytest.approx(6e4, rel=0.02)
    assert found["E0"] == pytest.approx(0.12, rel=0.05)
    assert found["VW"] == pytest.approx(0.04, rel=0.05)
    assert found["SPEEDUP_FIT_PCT"] < 0.1


def test_speedup_tells_a_factor_of_two():
    t, vr, vf = speedup_record(slew=3e4, e0=0.1, vw=0.03)
    found = fit.speedup(t, vr, vf, 50e-6)
    assert found["SLEW"] == pytest.approx(3e4, rel=0.02)
    assert found["E0"] == pytest.approx(0.1, rel=0.05)
    assert found["VW"] == pytest.approx(0.03, rel=0.05)


def test_speedup_misfit_of_another_law():
    """A charge that the model's law can't follow (an exponential with a jump at 90 %) shows as a
    misfit of several per cent."""
    t = np.linspace(0, 150e-6, 3001)
    vr = np.full_like(t, 0.54)
    vf = np.where(t >= 50e-6, 0.54 * (1 - np.exp(-(t - 50e-6) / 3e-6)), 0.0)
    vf = np.where((t >= 50e-6) & (vf > 0.9 * 0.54), 0.54, np.minimum(vf, 0.7 * 0.54))
    found = fit.speedup(t, vr, vf, 50e-6)
    assert found["SPEEDUP_FIT_PCT"] > 2


def test_speedup_without_a_charge_fails():
    t, vr, _ = speedup_record()
    with pytest.raises(FitError):
        fit.speedup(t, vr, np.zeros_like(t), 50e-6)


def reference_record(t_enr=40e-6, t_rdy=35e-6, vref0=0.54, kline=0.004, t_hold=350e-6, vtrip=1.34,
                     vsup=1.8, t_line=580e-6, t_fall=660e-6):
    t = np.linspace(0, 760e-6, 15201)
    vdd = np.interp(t, [0, 5e-6, t_line, t_line + 20e-6, t_fall, t_fall + (vsup + 0.1 - 1.1) / 25e3],
                    [0, vsup, vsup, vsup + 0.1, vsup + 0.1, 1.1])
    on = t >= t_enr
    vref = np.where(on, vref0 * (1 + kline * (vdd - vsup)) * (1 - np.exp(-(t - t_enr) / 2e-6)), 0.0)
    rdy = np.where(on & (t >= t_enr + t_rdy) & (vdd > vtrip), vdd, 0.0)
    vreff = np.zeros_like(t)
    after = t >= t_enr + t_rdy
    vreff[after] = fit.speedup_response(t[after], vref[after], t_enr + t_rdy, 0.0, 5e4, 0.13, 0.04)
    arm = np.where(t < t_enr + t_rdy + t_hold, vdd, 0.0)
    idd = np.where(on, 2e-7, 3e-9)
    return {"time": t, "vdd": vdd, "vref": vref, "vreff": vreff, "rdy": rdy, "arm": arm, "idd": idd}


def test_reference_returns_its_parameters():
    found = fit.reference(reference_record(), 40e-6, 580e-6, 0.1, 660e-6)
    assert found["T_RDY"] == pytest.approx(35e-6, rel=0.01)
    assert found["VREF0"] == pytest.approx(0.54, rel=1e-3)
    assert found["KLINE"] == pytest.approx(0.004, rel=0.05)
    assert found["TAU_REF"] == pytest.approx(2e-6, rel=0.05)
    assert found["T_HOLD"] == pytest.approx(350e-6, rel=0.01)
    assert found["VTRIP"] == pytest.approx(1.34, abs=0.005)
    assert found["SLEW"] == pytest.approx(5e4, rel=0.03)
    assert found["VW"] == pytest.approx(0.04, rel=0.05)
    assert found["IPD_REF"] == pytest.approx(3e-9, rel=0.01)
    assert found["ISB"] == pytest.approx(1.97e-7, rel=0.01)


def test_reference_tells_a_later_rdy():
    found = fit.reference(reference_record(t_rdy=70e-6), 40e-6, 580e-6, 0.1, 660e-6)
    assert found["T_RDY"] == pytest.approx(70e-6, rel=0.01)


def test_reference_without_rdy_fails():
    record = reference_record()
    record["rdy"] = np.zeros_like(record["time"])
    with pytest.raises(FitError, match="never rises"):
        fit.reference(record, 40e-6, 580e-6, 0.1, 660e-6)


def test_reference_with_a_missing_column_fails():
    record = reference_record()
    del record["arm"]
    with pytest.raises(FitError, match="no arm"):
        fit.reference(record, 40e-6, 580e-6, 0.1, 660e-6)


def test_reference_with_a_garbled_value_fails():
    record = reference_record()
    record["vref"][100] = math.nan
    with pytest.raises(FitError, match="not finite"):
        fit.reference(record, 40e-6, 580e-6, 0.1, 660e-6)


def loop_vout(sr=4.5e4, wu=3e5, gp=4e-4, vdead=0.7, beta=0.45, t0=20e-6):
    t = np.linspace(0, 120e-6, 2401)
    vf = np.where(t >= t0, 0.54, 0.0)
    vout = np.zeros_like(t)
    after = t >= t0
    vout[after] = fit.loop_response(t[after], vf[after], 1.8, t0, [sr, wu, gp, vdead, beta], 8e5, 6e-6, 1e3)
    return t, vout, vf


def test_loop_start_returns_its_parameters():
    t, vout, vf = loop_vout()
    found = fit.loop_start(t, vout, vf, 1.8, 20e-6, 110e-6, 0.45, 8e5, 6e-6, 1e3)
    assert found["SR_BOOST"] == pytest.approx(4.5e4, rel=0.03)
    assert found["VDEAD"] == pytest.approx(0.7, rel=0.05)
    assert found["WU_BOOST"] == pytest.approx(3e5, rel=0.15)


def test_loop_start_tells_a_slower_slew():
    t, vout, vf = loop_vout(sr=2.25e4)
    found = fit.loop_start(t, vout, vf, 1.8, 20e-6, 110e-6, 0.45, 8e5, 6e-6, 1e3)
    assert found["SR_BOOST"] == pytest.approx(2.25e4, rel=0.03)


def test_loop_start_without_a_rise_fails():
    t, _, vf = loop_vout()
    with pytest.raises(FitError):
        fit.loop_start(t, np.zeros_like(t), vf, 1.8, 20e-6, 110e-6, 0.45, 8e5, 6e-6, 1e3)


def test_loop_with_a_missing_column_fails():
    t = np.linspace(0, 1e-3, 100)
    record = {name: np.ones_like(t) for name in ["vdd", "vref", "vreff", "rdy", "vout", "pg", "idiv", "iota"]}
    record["time"] = t
    with pytest.raises(FitError, match="no iloop"):
        fit.loop(record, 40e-6, 540e-6, 1e-4, 1e3)


def test_loop_with_time_going_back_fails():
    t = np.linspace(0, 1e-3, 100)
    record = {name: np.ones_like(t) for name in ["vdd", "vref", "vreff", "rdy", "vout", "pg", "idiv", "iota", "iloop"]}
    t[50] = t[49]
    record["time"] = t
    with pytest.raises(FitError, match="does not increase"):
        fit.loop(record, 40e-6, 540e-6, 1e-4, 1e3)


def test_dropout_known_and_broken():
    assert fit.dropout(1.5, 1.35, 1e-4)["RON"] == pytest.approx(1500)
    with pytest.raises(FitError):
        fit.dropout(1.5, math.nan, 1e-4)
    with pytest.raises(FitError):
        fit.dropout(1.5, 1.6, 1e-4)
