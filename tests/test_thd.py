# ---------------------------------------------------------------------------
# test_thd.py  THD of known two-harmonic signals
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import cli, figures, simulate
from meas import MeasError
from meas.thd import thd_pct

F0 = 330e3
H2, H3 = 0.01, 0.005  # 1 % second, 0.5 % third harmonic
THD = 100 * math.hypot(H2, H3)  # 1.1180 %


def signal(t, a1=0.2, h2=H2, h3=H3, dc=0.3):
    w = 2 * math.pi * F0
    return (dc + a1 * np.sin(w * t) + a1 * h2 * np.sin(2 * w * t + 0.5)
            + a1 * h3 * np.sin(3 * w * t + 1.0))


def uneven_grid(t_stop, n=6000, seed=1):
    """Ascending times from 0 to t_stop with steps that vary by 4 to 1, like a
    simulator's, and a repeated point (a breakpoint)."""
    steps = np.random.default_rng(seed).uniform(0.25, 1.0, n)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t / t[-1] * t_stop
    return np.insert(t, 1000, t[1000])


def test_known_thd_reads_right():
    t = uneven_grid(40e-6)
    got = thd_pct(t, signal(t), F0, 10e-6, 9)
    assert got == pytest.approx(THD, rel=0.01)

    # factor-of-2 errors
    for h2, h3 in ((2 * H2, H3), (H2, 2 * H3), (2 * H2, 2 * H3), (H2 / 2, H3 / 2)):
        wrong = thd_pct(t, signal(t, h2=h2, h3=h3), F0, 10e-6, 9)
        assert wrong != pytest.approx(THD, rel=0.01)
        assert wrong == pytest.approx(100 * math.hypot(h2, h3), rel=0.01)


def test_pure_sine_reads_near_zero():
    t = uneven_grid(40e-6)
    assert thd_pct(t, signal(t, h2=0, h3=0), F0, 10e-6, 9) < 0.01


def test_short_record_raises():
    t = uneven_grid(30e-6)
    y = signal(t)
    with pytest.raises(MeasError, match="shorter"):
        thd_pct(t, y, F0, 10e-6, 9)  # 10 us + 27.3 us > 30 us
    with pytest.raises(MeasError, match="shorter"):
        thd_pct(t, y, F0, -1e-6, 3)
    with pytest.raises(MeasError, match="whole number"):
        thd_pct(t, y, F0, 0.0, 2.5)


def test_ngspice_binary_through_cli(tmp_path):
    raw = simulate("thd_two_harmonics", "tran 5n 40u 0 5n", ["v(outp)", "v(outn)"], tmp_path)
    run = cli("thd", raw, "--out", "outp", "outn", "--f0", "330k", "--start", "10u",
              "--periods", 9)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["thd_pct"] == pytest.approx(THD, rel=0.01)
    short = cli("thd", raw, "--out", "outp", "outn", "--f0", "330k", "--start", "10u",
                "--periods", 10)
    assert short.returncode == 1 and short.stdout == ""
    assert "shorter" in short.stderr
