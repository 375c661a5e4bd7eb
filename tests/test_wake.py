"""pumice.wake on written waveforms with known answers, and on broken input."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pumice import MeasureError
from pumice.wake import measure

CASES = Path(__file__).parent / "cases"
HEADER = "time v(en) v(vout) v(pg) v(xdut.xm.vref) v(xdut.xm.vreff) v(xdut.xm.done) v(xdut.xm.rdy)"


def write(folder, t_en=20e-6, tau_ref=10e-6, tau_out=20e-6, t_pg=150e-6, end=1.4e-3, residual=0.0, vref_drift=0.0,
          t_rdy=12e-6, bump=0.0):
    """A wake record: VREFF settles to VREF x (1 + residual), VOUT to 1.201 V x (1 + residual);
    VREF is 0.6002 V after EN, rising by vref_drift (V/s) if asked; RDY rises t_rdy after EN; VOUT
    carries a bump (relative) from 200 to 260 us."""
    t = np.linspace(0, end, 14001)
    en = np.where(t >= t_en, 1.8, 0.0)
    vref = np.where(t >= t_en, 0.6002 + vref_drift * (t - t_en), 0.0)
    vreff = np.where(t >= t_en, 0.6002 * (1 + residual) * (1 - np.exp(-(t - t_en) / tau_ref)), 0.0)
    vout = np.where(t >= t_en, 1.201 * (1 + residual) * (1 - np.exp(-(t - t_en) / tau_out)), 0.0)
    vout = vout * np.where((t >= 200e-6) & (t < 260e-6), 1 + bump, 1.0)
    rdy = np.where(t >= t_en + t_rdy, 1.8, 0.0)
    pg = np.where(t >= t_pg, 1.8, 0.0)
    done = np.where(t >= t_en + 50e-6, 1.8, 0.0)
    rows = "\n".join(" ".join(f"{v:.9e}" for v in row) for row in zip(t, en, vout, pg, vref, vreff, done, rdy))
    (folder / "wake.dat").write_text(HEADER + "\n" + rows + "\n")


def test_known_wake(tmp_path):
    write(tmp_path)
    figures = measure(tmp_path)
    assert figures["t_ref_us"] == pytest.approx(10 * math.log(100), rel=0.01)
    vout_2pct = 20 * math.log(50)
    assert figures["t_wake_us"] == pytest.approx(max(vout_2pct, 130), rel=0.01)
    assert figures["t_out_us"] == pytest.approx(vout_2pct - 10 * math.log(100), rel=0.02)
    assert figures["t_done_us"] == pytest.approx(50, abs=0.2)
    assert figures["vout_err_1ms_pct"] < 1e-6
    assert figures["t_rdy_us"] == pytest.approx(12, abs=0.2)
    assert abs(figures["peak_after_pg_pct"]) < 1e-3


def test_reference_share_and_late_overshoot(tmp_path):
    # RDY 30 us after EN; VOUT 3 % high from 200 to 260 us, after PG (150 us): the overshoot at
    # BOOST's end is reported, and it delays the wake to 260 us
    write(tmp_path, t_rdy=30e-6, bump=0.03)
    figures = measure(tmp_path)
    assert figures["t_rdy_us"] == pytest.approx(30, abs=0.2)
    assert figures["peak_after_pg_pct"] == pytest.approx(3.0, rel=0.01)
    assert figures["t_wake_us"] == pytest.approx(240, abs=0.2)


def test_a_bump_before_power_good_is_not_the_overshoot(tmp_path):
    write(tmp_path, t_pg=300e-6, bump=0.015)
    assert abs(measure(tmp_path)["peak_after_pg_pct"]) < 1e-3


def test_late_power_good_sets_the_wake(tmp_path):
    write(tmp_path, t_pg=300e-6)
    assert measure(tmp_path)["t_wake_us"] == pytest.approx(280, abs=0.2)


def test_slow_output_doubles_the_time(tmp_path):
    write(tmp_path, tau_out=80e-6, t_pg=21e-6)
    assert measure(tmp_path)["t_wake_us"] == pytest.approx(80 * math.log(50), rel=0.01)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        measure(tmp_path)


@pytest.mark.parametrize("case, why", [("garbled_wake.dat", "line 4 is garbled"),
                                       ("nonumber_wake.dat", "line 3 is garbled"),
                                       ("empty_wake.dat", "empty waveform"),
                                       ("nocolumn_wake.dat", "no column v\\(xdut.xm.vref\\)")])
def test_broken_waveform_fails(tmp_path, case, why):
    # each case has every column but one fault, so that the check that names it is the one reached
    shutil.copy(CASES / case, tmp_path / "wake.dat")
    with pytest.raises(MeasureError, match=why):
        measure(tmp_path)


def test_a_reference_still_moving_at_the_end_fails(tmp_path):
    write(tmp_path, vref_drift=5.0)  # 1 mV in the last 200 us: 0.17 %
    with pytest.raises(MeasureError, match="vref moves"):
        measure(tmp_path)


def test_residual_is_measured_against_the_reference(tmp_path):
    # VREFF left 0.8 % high by the speed-up: VOUT's DC value is still 1.201 V, so VOUT is 0.8 % off
    # 1 ms after the wake, and the times are taken against the DC values, not the record's end
    write(tmp_path, residual=0.008)
    figures = measure(tmp_path)
    assert figures["residual_pct"] == pytest.approx(0.8, rel=1e-3)
    assert figures["vout_err_1ms_pct"] == pytest.approx(0.8, rel=1e-3)
    assert figures["t_ref_us"] == pytest.approx(10 * math.log(1.008 / 0.018), rel=0.01)
    assert figures["t_wake_us"] == pytest.approx(130, abs=0.2)  # PG at 150 us; VOUT in 2 % at 72 us


def test_injected_charge_is_the_integral_after_enable(tmp_path):
    write(tmp_path)
    lines = (tmp_path / "wake.dat").read_text().splitlines()
    out = [lines[0] + " @r.xdut.xm.xfilt.xc1.r1[i] @r.xdut.xm.xfilt.xc2.r1[i]"]
    for line in lines[1:]:
        t = float(line.split()[0])
        # 1 uA into each plate for 5 us after EN (20 us), and a current before EN that must not count
        each = 1e-6 if 20e-6 <= t < 25e-6 else (3e-6 if t < 10e-6 else 0.0)
        out.append(f"{line} {each:.9e} {each:.9e}")
    (tmp_path / "wake.dat").write_text("\n".join(out) + "\n")
    assert measure(tmp_path)["injected_pc"] == pytest.approx(10.0, rel=0.05)  # 0.1 us samples at each edge
