# ---------------------------------------------------------------------------
# test_fits.py  second-order fit of the design bench design_fits
# ---------------------------------------------------------------------------

import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "design"))
import fits  # noqa: E402

F = np.geomspace(20e3, 3e6, 88)


def section(f, fo, q, k):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * fo
    return k * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


@pytest.mark.parametrize("q", [0.541, 1.307])
def test_exact_section(q):
    fo, q_fit, k, worst_db = fits.fit_lp2(F, section(F, 1.02e6, q, 0.93))
    assert fo == pytest.approx(1.02e6, rel=1e-6)
    assert q_fit == pytest.approx(q, rel=1e-6)
    assert k == pytest.approx(0.93, rel=1e-6)
    assert worst_db < 1e-6


@pytest.mark.parametrize("q", [0.541, 1.307])
def test_small_extra_pole(q):
    # a pole at 50 fo, 1.1 degrees of lag at fo, reads as a little more Q
    h = section(F, 1.0e6, q, 0.93) / (1 + 1j * F / 50e6)
    fo, q_fit, k, worst_db = fits.fit_lp2(F, h)
    assert fo == pytest.approx(1.0e6, rel=0.025)
    assert q < q_fit < 1.04 * q
    assert 20 * math.log10(k / 0.93) == pytest.approx(0.0, abs=0.01)
    assert 0.05 < worst_db < 0.3
