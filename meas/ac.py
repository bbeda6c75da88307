# ---------------------------------------------------------------------------
# ac.py  differential response, signed DC gain, -3 dB cutoff
# ---------------------------------------------------------------------------

import math

import numpy as np

from meas import MeasError

DB3 = 10.0 * math.log10(2.0)  # half power, 3.0103 dB


class PassbandNotFlat(MeasError):
    """The gain moves by 0.5 dB or more up to twice the lowest frequency."""


def response(raw, outp, outn, inp=None, inn=None):
    """(freq, H), H being (v(outp) - v(outn)) / (v(inp) - v(inn)), or over 1 when
    inp is omitted. With inp given and inn omitted the input is single-ended."""
    if not raw.is_complex:
        raise MeasError(f"{raw.path}: plot {raw.plotname!r} is not an AC analysis (real data)")
    freq = np.asarray(raw.x, dtype=float)
    out = raw.v(outp) - raw.v(outn)
    if inp is None:
        if inn is not None:
            raise MeasError("an input reference node was given without an input node")
        vin = np.ones_like(out)
    else:
        vin = raw.v(inp) - (raw.v(inn) if inn is not None else 0.0)
    if np.any(np.abs(vin) == 0.0):
        raise MeasError(f"{raw.path}: the differential input is zero at some frequency")
    return freq, out / vin


def _check(freq, H):
    freq = np.asarray(freq, dtype=float)
    H = np.asarray(H, dtype=complex)
    if freq.ndim != 1 or freq.shape != H.shape or freq.size < 2:
        raise MeasError("a response needs two or more points, frequency and H of one length")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasError("frequencies must be positive and strictly ascending")
    if not np.all(np.isfinite(H)):
        raise MeasError("the response holds non-finite values")
    return freq, H


def dc_gain(freq, H):
    """(gain_db, sign) at the lowest frequency, sign being that of Re H (-1 for a
    phase near 180 degrees). MeasError for a phase within 45 degrees of +-90."""
    freq, H = _check(freq, H)
    h0 = H[0]
    if abs(h0) == 0.0:
        raise MeasError(f"the gain is zero at {freq[0]:g} Hz")
    if abs(h0.real) <= abs(h0.imag):
        raise MeasError(f"the phase at {freq[0]:g} Hz is {math.degrees(np.angle(h0)):.1f} deg: "
                        "no sign can be given to the gain (not flat at the lowest frequency)")
    return 20.0 * math.log10(abs(h0)), (1 if h0.real > 0 else -1)


def cutoff_hz(freq, H):
    """First frequency (Hz) where |H| falls 3.0103 dB below its value at the lowest
    frequency. MeasError when there is no crossing or the phase at the start has
    no sign, PassbandNotFlat when the gain moves 0.5 dB or more up to twice the
    lowest frequency."""
    freq, H = _check(freq, H)
    mag = np.abs(H)
    if np.any(mag == 0.0):
        raise MeasError("the response is zero at some frequency")
    gdb = 20.0 * np.log10(mag)
    dc_gain(freq, H)  # the start must be flat enough to have a sign

    # flat start, two points or more
    start = freq <= 2.0 * freq[0]
    start[:2] = True
    if np.ptp(gdb[start]) >= 0.5:
        raise PassbandNotFlat(f"not low-pass at the start: the gain moves {np.ptp(gdb[start]):.2f} dB "
                              f"between {freq[0]:g} Hz and {freq[start][-1]:g} Hz")

    # first point at or below -3 dB
    target = gdb[0] - DB3
    below = np.nonzero(gdb <= target)[0]
    if below.size == 0:
        raise MeasError(f"no -3 dB crossing between {freq[0]:g} Hz and {freq[-1]:g} Hz "
                        f"(lowest gain {gdb.min() - gdb[0]:.2f} dB from the start)")
    k = below[0]
    return 10.0 ** _crossing(np.log10(freq), gdb - target, k)


def _crossing(lf, d, k):
    """log10 f where d (dB above the target) crosses zero between points k-1 and k."""
    # linear with fewer than four points
    if d.size < 4:
        return lf[k - 1] + d[k - 1] / (d[k - 1] - d[k]) * (lf[k] - lf[k - 1])

    # cubic through the four nearest points, two a side where there are
    i1 = min(d.size, max(k - 2, 0) + 4)
    i0 = i1 - 4
    p = np.polyfit(lf[i0:i1] - lf[k - 1], d[i0:i1], 3)

    # bisection, bracketed by d[k-1] > 0 >= d[k]
    a, b = 0.0, lf[k] - lf[k - 1]
    fa = np.polyval(p, a)
    for _ in range(60):
        m = 0.5 * (a + b)
        fm = np.polyval(p, m)
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return lf[k - 1] + 0.5 * (a + b)
