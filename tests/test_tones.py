# ---------------------------------------------------------------------------
# test_tones.py  amplitudes and selectivity of two known tones
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import cli, figures, simulate
from meas import MeasError
from meas.tones import amplitude, selectivity_db


def tones(t, a1=0.5, a2=0.005):
    return (0.1 + a1 * np.sin(2 * math.pi * 100e3 * t)
            + a2 * np.sin(2 * math.pi * 5e6 * t + 0.7))


def test_known_tones():
    steps = np.random.default_rng(2).uniform(0.3, 1.0, 40000)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t / t[-1] * 30e-6
    y = tones(t)
    assert amplitude(t, y, 100e3, 10e-6, 30e-6) == pytest.approx(0.5, rel=1e-4)
    assert amplitude(t, y, 5e6, 10e-6, 30e-6) == pytest.approx(0.005, rel=1e-3)
    assert selectivity_db(t, y, 100e3, 5e6, 10e-6, 30e-6) == pytest.approx(40.0, abs=0.01)

    # other order, and the small tone doubled
    assert selectivity_db(t, y, 5e6, 100e3, 10e-6, 30e-6) == pytest.approx(-40.0, abs=0.01)
    y2 = tones(t, a2=0.01)
    assert selectivity_db(t, y2, 100e3, 5e6, 10e-6, 30e-6) == pytest.approx(33.98, abs=0.01)


def test_window_checks():
    t = np.linspace(0, 30e-6, 20001)
    y = tones(t)
    with pytest.raises(MeasError, match="not a whole number"):
        amplitude(t, y, 100e3, 10e-6, 25e-6)  # 1.5 periods
    with pytest.raises(MeasError, match="shorter"):
        amplitude(t, y, 100e3, 10e-6, 40e-6)
    with pytest.raises(MeasError, match="absent"):
        selectivity_db(t, np.zeros_like(t), 100e3, 5e6, 10e-6, 30e-6)


def test_ngspice_ascii_through_cli(tmp_path):
    raw = simulate("two_tones", "tran 2n 30u 0 2n", ["v(outp)", "v(outn)"], tmp_path, ascii=True)
    run = cli("tones", raw, "--out", "outp", "outn", "--f1", "100k", "--f2", "5meg",
              "--start", "10u", "--stop", "30u", "--amp", "0.5")
    assert run.returncode == 0, run.stderr
    fig = figures(run.stdout)
    assert list(fig) == ["g1_db", "g2_db", "selectivity_db"]
    assert fig["g1_db"] == pytest.approx(0.0, abs=0.01)
    assert fig["g2_db"] == pytest.approx(-40.0, abs=0.01)
    assert fig["selectivity_db"] == pytest.approx(40.0, abs=0.01)
    bad = cli("tones", raw, "--out", "outp", "outn", "--f1", "100k", "--f2", "5meg",
              "--start", "10u", "--stop", "25u")
    assert bad.returncode == 1 and bad.stdout == ""
    assert "not a whole number" in bad.stderr
