# ---------------------------------------------------------------------------
# thd.py  harmonic distortion over whole periods
# ---------------------------------------------------------------------------

import math

import numpy as np

from meas import MeasError
from meas.window import resample, dft


def thd_pct(t, y, f0, t_start, periods, nharm=9):
    """THD in % of y over `periods` whole periods of f0 (Hz) from t_start (s), up
    to harmonic nharm. MeasError if the record is shorter than the window."""
    if not (isinstance(periods, (int, np.integer)) or float(periods).is_integer()) or periods < 1:
        raise MeasError(f"periods must be a whole number of 1 or more, not {periods!r}")
    periods = int(periods)
    if not f0 > 0:
        raise MeasError(f"f0 must be positive, not {f0!r}")
    if int(nharm) < 2:
        raise MeasError("nharm must be 2 or more")
    nharm = int(nharm)

    # Resample on exactly periods/f0, so the window is coherent and needs no
    # leakage window.
    t_stop = t_start + periods / f0
    n = periods * max(256, 8 * nharm)
    tu, yu = resample(t, y, t_start, t_stop, n)

    # harmonics as single DFT bins
    amps = np.abs(dft(tu, yu, f0 * np.arange(1, nharm + 1), t_start, t_stop))
    if amps[0] == 0.0:
        raise MeasError(f"no fundamental at {f0:g} Hz")
    return 100.0 * math.sqrt(float(np.sum(amps[1:] ** 2))) / float(amps[0])
