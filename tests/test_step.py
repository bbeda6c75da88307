# ---------------------------------------------------------------------------
# test_step.py  frequency response from a step record
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from meas import MeasError
from meas.ac import cutoff_hz
from meas.step import response

DT = 1e-9
F = np.geomspace(20e3, 20e6, 121)


def first_order(fc, n=20000, step=1e-3, dt=DT):
    """Forward Euler of tau dy/dt = x - y: exact discrete response known."""
    a = 2 * np.pi * fc * dt
    t = dt * np.arange(1, n + 1)
    y = step * (1 - (1 - a) ** np.arange(1, n + 1))
    return t, y, a


def test_discrete_first_order_reads_exactly():
    t, y, a = first_order(1e6)
    h = response(t, y, 1e-3, F)
    z = np.exp(2j * np.pi * F * DT)
    exact = a / (z - (1 - a))
    assert np.max(np.abs(h - exact)) < 1e-9


def test_cutoff_of_1mhz_and_2mhz():
    for fc in (1e6, 2e6):
        t, y, _ = first_order(fc)
        assert cutoff_hz(F, response(t, y, 1e-3, F)) == pytest.approx(fc, rel=0.01)


def test_step_size_and_sign_divide_out():
    t, y, _ = first_order(1e6)
    assert np.allclose(response(t, -2 * y, -2e-3, F), response(t, y, 1e-3, F))


def test_unsettled_record_raises():
    t, y, _ = first_order(1e6, n=400)
    with pytest.raises(MeasError, match="not settled"):
        response(t, y, 1e-3, F)


@pytest.mark.parametrize("damage", ["cut_time", "nan", "uneven", "no_step"])
def test_damaged_records_raise(damage):
    t, y, _ = first_order(1e6)
    step = 1e-3
    if damage == "cut_time":
        t = t[1:]
    elif damage == "nan":
        y = y.copy()
        y[5] = np.nan
    elif damage == "uneven":
        t = t.copy()
        t[100:] += 0.3 * DT
    else:
        step = 0.0
    with pytest.raises(MeasError):
        response(t, y, step, F)
