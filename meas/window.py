# ---------------------------------------------------------------------------
# window.py  uniform resampling and single-bin DFTs over a window
# ---------------------------------------------------------------------------

import numpy as np
from scipy.interpolate import CubicSpline

from meas import MeasError


def resample(t, y, t_start, t_stop, n):
    """n uniform samples of y over [t_start, t_stop) (s), the end excluded for a
    coherent window. MeasError if the record does not cover the window."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise MeasError("a transient record must be real")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 4:
        raise MeasError("a record needs four or more points, time and value of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasError("the record holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasError("time must be ascending")
    if not t_stop > t_start:
        raise MeasError(f"the window [{t_start:g}, {t_stop:g}] s is empty")

    # window inside the record, to rounding
    tol = 1e-9 * (t_stop - t_start)
    if t_start < t[0] - tol or t_stop > t[-1] + tol:
        raise MeasError(f"the record [{t[0]:g}, {t[-1]:g}] s is shorter than the window "
                        f"[{t_start:g}, {t_stop:g}] s")

    # Keep the last value at a repeated time point (an ngspice breakpoint),
    # because the spline needs strictly ascending times.
    keep = np.append(np.diff(t) > 0, True)
    t, y = t[keep], y[keep]

    # cubic spline on the uniform grid
    tu = t_start + (t_stop - t_start) * np.arange(n) / n
    tu = np.clip(tu, t[0], t[-1])
    return tu, CubicSpline(t, y)(tu)


def dft(tu, yu, freqs, t_start, t_stop):
    """Complex amplitudes (peak) of yu at each frequency in freqs, uniform samples."""
    n = len(tu)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    ph = np.exp(-2j * np.pi * np.outer(freqs, tu - t_start))
    return 2.0 / n * (ph @ yu)


def check_whole_periods(f, t_start, t_stop, tol=0.01):
    """MeasError unless the window holds a whole number of periods of f (within tol periods)."""
    cycles = (t_stop - t_start) * f
    if cycles < 1 - tol or abs(cycles - round(cycles)) > tol:
        raise MeasError(f"the window [{t_start:g}, {t_stop:g}] s holds {cycles:.4f} periods of "
                        f"{f:g} Hz, not a whole number: the DFT would leak")
