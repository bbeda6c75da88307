# ---------------------------------------------------------------------------
# test_yield_shape.py  yield's sample_cutoff, failed samples and void runs
# ---------------------------------------------------------------------------

import importlib
import sys

import numpy as np
import pytest

from conftest import ROOT, butterworth

sys.path.insert(0, str(ROOT / "benches"))
import lpfbench as lb  # noqa: E402

yield_bench = importlib.import_module("yield")


FREQ = np.logspace(np.log10(20e3), np.log10(20e6), 121)


def test_plain_low_pass_gives_its_cutoff():
    fc = yield_bench.sample_cutoff(FREQ, butterworth(FREQ, 1e6))
    assert fc == pytest.approx(1e6, rel=2e-3)


def test_passband_dip_at_the_start_fails_the_sample(capsys):
    # doublet near 45 kHz, -0.54 dB from 20 to 40 kHz, as sample 29 read at slow 70 C
    dip = (1 + 1j * FREQ / 50e3) / (1 + 1j * FREQ / 40e3)
    assert yield_bench.sample_cutoff(FREQ, butterworth(FREQ, 1e6) * dip) is None
    assert "failed sample: not low-pass at the start" in capsys.readouterr().out


def test_no_crossing_voids_the_run():
    flat = np.full(FREQ.shape, 0.8 + 0j)
    with pytest.raises(lb.BenchError, match="no -3 dB crossing"):
        yield_bench.sample_cutoff(FREQ, flat)
