# ---------------------------------------------------------------------------
# test_cmfb_loop.py  the cmfb bench's loop gain, margin and opened filter
# ---------------------------------------------------------------------------

import sys

import numpy as np
import pytest

from conftest import ROOT, simulate
from meas import read

sys.path.insert(0, str(ROOT / "benches"))
import cmfb  # noqa: E402
import lpfbench as lb  # noqa: E402


def injected(tmp_path):
    """The two injections' AC runs of loop_break.cir: (f, Tv, Ti) as cmfb.bench forms them."""
    ac = "ac dec 20 1k 1g"
    rv = read(simulate("loop_break", f"alter @vbrk[acmag] = 1\n{ac}", ["v(x)", "v(y)"],
                       tmp_path, name="v"))
    ri = read(simulate("loop_break", f"alter @iinj[acmag] = 1\n{ac}", ["i(vbrk)"],
                       tmp_path, name="i"))
    iy = -ri.v("i(vbrk)")
    return rv.x.real, -rv.v("x") / rv.v("y"), (1.0 - iy) / iy


def test_loop_gain_holds_both_loads(tmp_path):
    f, tv, ti = injected(tmp_path)
    w = 2j * np.pi * f
    zs = 1.0 / (1.0 / 10e3 + w * 10e-12)
    zl = 1.0 / (1.0 / 50e3 + w * 5e-12)
    exact = 1e-3 * zs * zl / (zs + zl)
    t = cmfb.loop_gain(tv, ti)
    assert np.max(np.abs(t / exact - 1.0)) < 1e-6
    # the voltage injection alone overstates it by Zs/ZL
    assert abs(tv[0] / exact[0] - 1.0) > 0.1


def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_margin_of_two_poles():
    f = np.logspace(2, 9, 1401)
    a0, p1, p2 = 1000.0, 1e3, 1e6
    pm, ugf, wraps = cmfb.margin(f, two_pole(f, a0, p1, p2))
    # crossover of the exact response, and its margin
    w = np.sqrt((-(p1**2 + p2**2) + np.sqrt((p1**2 + p2**2) ** 2
                                            + 4 * (a0**2 - 1) * p1**2 * p2**2)) / 2)
    exact = 180.0 - np.degrees(np.arctan(w / p1) + np.arctan(w / p2))
    assert wraps == 0
    assert ugf == pytest.approx(w, rel=2e-3)
    assert pm == pytest.approx(exact, abs=0.05)


def test_margin_of_positive_feedback_is_a_number():
    f = np.logspace(2, 9, 701)
    pm, ugf, _ = cmfb.margin(f, -two_pole(f, 1000.0, 1e3, 1e6))
    assert pm == -180.0


def test_margin_without_crossover():
    f = np.logspace(2, 9, 701)
    assert cmfb.margin(f, two_pole(f, 0.5, 1e3, 1e6))[0] == -180.0


def test_opened_lpf_breaks_at_the_second_stage():
    cells = (ROOT / "cells" / "cmfb.spice").read_text()
    text, e, g = cmfb.opened_lpf(cells, (ROOT / "cells" / "lpf.spice").read_text())
    lines = text.splitlines()
    assert f"vbrk {g} {e} dc 0 ac 0" in lines and f"iinj 0 {e} dc 0 ac 0" in lines
    (ea,) = [ln.split() for ln in lines if ln.split()[-1] == "cmfb_ea"]
    assert ea[4:6] == [e, g]
    assert not any(ln.split()[-1] == "cmfb" for ln in lines[1:-1])


def test_opened_lpf_needs_e_and_g_tied():
    cells = (ROOT / "cells" / "cmfb.spice").read_text().replace(
        "xea mop mon vcmref e e vcmc", "xea mop mon vcmref e e2 vcmc")
    with pytest.raises(lb.BenchError):
        cmfb.opened_lpf(cells, (ROOT / "cells" / "lpf.spice").read_text())
