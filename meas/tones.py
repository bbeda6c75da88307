# ---------------------------------------------------------------------------
# tones.py  tone amplitudes and selectivity between two tones
# ---------------------------------------------------------------------------

import math

import numpy as np

from meas import MeasError
from meas.window import check_whole_periods, dft, resample


def amplitude(t, y, f, t_start, t_stop):
    """Peak amplitude of y at f (Hz), one DFT bin over [t_start, t_stop) (s). The
    window must hold whole periods of f and of every other tone in y. MeasError
    when it does not hold a whole number of periods of f."""
    if not f > 0:
        raise MeasError(f"a tone's frequency must be positive, not {f!r}")

    # Refuse a window of fractional periods, because a leaking 100 kHz tone would
    # swamp a 5 MHz one 40 dB below it.
    check_whole_periods(f, t_start, t_stop)

    # grid dense for f and the record's steps, 4 million points at most
    t = np.asarray(t, dtype=float)
    inside = int(np.count_nonzero((t >= t_start) & (t <= t_stop)))
    n = int(min(max(4096, math.ceil(64 * f * (t_stop - t_start)), 2 * inside), 4_000_000))
    tu, yu = resample(t, y, t_start, t_stop, n)
    return float(np.abs(dft(tu, yu, [f], t_start, t_stop)[0]))


def selectivity_db(t, y, f1, f2, t_start, t_stop):
    """20 log10(A(f1) / A(f2)) over one window."""
    a1 = amplitude(t, y, f1, t_start, t_stop)
    a2 = amplitude(t, y, f2, t_start, t_stop)
    if a1 == 0.0 or a2 == 0.0:
        raise MeasError(f"a tone is absent: A({f1:g} Hz) = {a1:g}, A({f2:g} Hz) = {a2:g}")
    return 20.0 * math.log10(a1 / a2)
