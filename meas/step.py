# ---------------------------------------------------------------------------
# step.py  frequency response from a sampled step response
# ---------------------------------------------------------------------------

import numpy as np

from meas import MeasError


def response(t, y, step, freqs, settle_tol=1e-4):
    """H(f) of a discrete-time system from its step response y[n] at t[n] = n dt
    (n = 1, 2, ...), for a step of `step` applied at t = 0.

    The impulse response h[n] = y[n] - y[n-1] is summed as a DTFT, so the result is
    exact for a linear model stepped at dt. MeasError unless the record is uniform,
    finite and settled (its last tenth moves less than settle_tol of the final value).
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if t.ndim != 1 or t.shape != y.shape or t.size < 16:
        raise MeasError("a step record needs 16 or more points, time and value of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasError("the step record holds non-finite values")
    if not step or not np.isfinite(step):
        raise MeasError(f"the step must be finite and non-zero, not {step!r}")
    dt = t[0]
    if not dt > 0 or np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise MeasError("the step record is not sampled at t = n dt from n = 1")
    tail = y[-max(2, y.size // 10):]
    if np.ptp(tail) > settle_tol * max(abs(y[-1]), 1e-30):
        raise MeasError(f"the step response has not settled: its last tenth moves "
                        f"{np.ptp(tail):.3g} against a final value of {y[-1]:.3g}")
    h = np.diff(np.concatenate([[0.0], y])) / step
    return np.exp(-2j * np.pi * np.outer(freqs, t)) @ h
