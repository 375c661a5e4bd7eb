"""pumice.loop on return ratios with known answers, and on broken input."""
import numpy as np
import pytest
from scipy.optimize import brentq

from pumice import MeasureError
from pumice.loop import figures, fit_poles, margins, two_pole

F = np.logspace(-2, 8, 401)
A0, P1, P2 = 3000.0, 1.5, 12.8e3          # 70 dB, dominant pole 1.5 Hz, output pole 12.8 kHz


def response(a0=A0, p1=P1, p2=P2, z=1e15, p3=None):
    s = 2j * np.pi * F
    t = two_pole(s, a0, 2 * np.pi * p1, 2 * np.pi * p2, 2 * np.pi * z)
    return t / (1 + s / (2 * np.pi * p3)) if p3 else t


def exact(a0=A0, p1=P1, p2=P2, z=1e15):
    """UGF and phase margin of the model, solved directly."""
    mag = lambda f: abs(two_pole(2j * np.pi * f, a0, 2 * np.pi * p1, 2 * np.pi * p2, 2 * np.pi * z)) - 1
    ugf = brentq(mag, p1, 1e9)
    phase = np.degrees(np.angle(two_pole(2j * np.pi * ugf, a0, 2 * np.pi * p1, 2 * np.pi * p2, 2 * np.pi * z)))
    return ugf, 180 + phase


def test_two_pole_margin_and_crossover():
    ugf, pm = exact()
    out = margins(F, response())
    assert out["sign_ok"] == 1
    assert out["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert out["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert "gm_db" not in out          # two poles never reach -180 degrees


def test_positive_feedback_is_refused():
    out = margins(F, -response())
    assert out == {"sign_ok": 0.0}


def test_gain_margin_with_a_third_pole():
    out = margins(F, response(p3=40e3))
    phase = lambda f: -np.degrees(np.arctan(f / P1) + np.arctan(f / P2) + np.arctan(f / 40e3))
    f180 = brentq(lambda f: phase(f) + 180, 1e3, 1e7)
    t180 = A0 / np.sqrt((1 + (f180 / P1) ** 2) * (1 + (f180 / P2) ** 2) * (1 + (f180 / 40e3) ** 2))
    assert out["gm_db"] == pytest.approx(-20 * np.log10(t180), abs=0.3)


def test_the_output_pole_is_found_as_a_pole():
    ugf = margins(F, response())["ugf_hz"]
    fit = fit_poles(F, response(), ugf)
    assert fit["p2_hz"] == pytest.approx(P2, rel=0.02)
    assert fit["p1_hz"] == pytest.approx(P1, rel=0.02)
    # twice the pole is told apart
    fit2 = fit_poles(F, response(p2=2 * P2), margins(F, response(p2=2 * P2))["ugf_hz"])
    assert fit2["p2_hz"] == pytest.approx(2 * P2, rel=0.02)


def test_a_zero_near_the_crossover_does_not_move_the_pole():
    # a zero at 25 kHz lifts the phase: the -135 degree point moves far above 12.8 kHz, the pole does not
    t = response(z=25e3)
    ugf = margins(F, t)["ugf_hz"]
    phase = np.degrees(np.unwrap(np.angle(t)))
    f135 = F[np.argmax(phase < -135)] if np.any(phase < -135) else np.inf
    assert f135 > 1.5 * P2
    fit = fit_poles(F, t, ugf)
    assert fit["p2_hz"] == pytest.approx(P2, rel=0.02)
    assert fit["z_hz"] == pytest.approx(25e3, rel=0.05)


def test_no_crossover_fails():
    with pytest.raises(MeasureError, match="does not fall through 1"):
        margins(F, response(a0=0.5))


@pytest.mark.parametrize("bad", [np.nan, 0.0])
def test_a_broken_value_fails(bad):
    t = response()
    t[10] = bad
    with pytest.raises(MeasureError):
        margins(F, t)


def test_figures_from_a_table(tmp_path):
    t = response()
    rows = "\n".join(f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(F, t))
    (tmp_path / "loop.dat").write_text("frequency tre tim\n" + rows + "\n")
    out = figures(tmp_path / "loop.dat")
    assert out["p2_hz"] == pytest.approx(P2, rel=0.02)
    (tmp_path / "bad.dat").write_text("frequency tre\n1 2\n3 4\n5 6\n")
    with pytest.raises(MeasureError, match="no column tim"):
        figures(tmp_path / "bad.dat")
