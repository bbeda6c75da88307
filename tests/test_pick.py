# ---------------------------------------------------------------------------
# test_pick.py  worst of a figure's values
# ---------------------------------------------------------------------------

import pytest

from meas import MeasError
from meas.pick import worst


def test_unequal_values_both_orders():
    up = [0.93, 1.02, 1.07]
    down = list(reversed(up))
    assert worst(up, "min") == (0.93, 0)
    assert worst(down, "min") == (0.93, 2)
    assert worst(up, "max") == (1.07, 2)
    assert worst(down, "max") == (1.07, 0)
    mid = [1.02, 0.93, 1.07]
    assert worst(mid, "min") == (0.93, 1)
    assert worst(mid, "max") == (1.07, 2)


def test_tie_takes_the_first():
    assert worst([2.0, 1.0, 1.0], "min") == (1.0, 1)


def test_bad_input_raises():
    with pytest.raises(MeasError, match="no values"):
        worst([], "min")
    with pytest.raises(MeasError, match="sense"):
        worst([1.0], "worst")
    with pytest.raises(MeasError, match="not a finite number"):
        worst([1.0, float("nan")], "max")
