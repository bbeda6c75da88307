# ---------------------------------------------------------------------------
# test_live.py  check_live on the trim search's operating points
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lpfbench as lb  # noqa: E402


def point(vbp=0.15, cm=0.3, vcmref=0.3):
    values = {name: cm for name in lb.CM_PAIRS}
    values.update({"xdut.vbp": vbp, "xdut.vcmc": 0.3, "vcmref": vcmref})
    return values


def test_running_filter_passes():
    lb.check_live(point(), 0.6, -0.7, "code 4")
    lb.check_live(point(cm=0.3 + 0.049), 0.6, -2.8, "code 4")


def test_dead_bias_fails():
    with pytest.raises(lb.BenchError, match="vbp 0.6000"):
        lb.check_live(point(vbp=0.6), 0.6, -0.7, "code 4")


def test_node_far_from_vcmref_fails():
    values = point()
    values["bq2_a"] = 0.3 - 0.08
    with pytest.raises(lb.BenchError, match=r"bq2_a -80.0 mV"):
        lb.check_live(values, 0.6, -0.7, "code 6")


def test_no_gain_on_a_running_point_fails():
    # as the slow search's codes 4 and 6 read under a 1 us, 10 us transient op (|H| 8e-14)
    with pytest.raises(lb.BenchError, match="gain -261.9 dB"):
        lb.check_live(point(vbp=0.111), 0.6, -261.9, "code 4")
