# ---------------------------------------------------------------------------
# fits.py  each biquad's fo and Q in situ, trimmed
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lpfbench as lb  # noqa: E402

FIT_F_HZ = (20e3, 3e6)
Q_DESIGN = {"biquad1": 0.541, "biquad2": 1.307}
# input pair, output pair
SECTIONS = {
    "biquad1": (("inp", "inn"), ("xdut.m1p", "xdut.m1n")),
    "biquad2": (("xdut.m1p", "xdut.m1n"), ("outp", "outn")),
}


def lp2(f, fo, q, k):
    """K w0^2 / (s^2 + s w0/Q + w0^2) at frequencies f (Hz)."""
    s = 1j * np.asarray(f, dtype=float) / fo
    return k / (s * s + s / q + 1.0)


def fit_lp2(f, h):
    """(fo_hz, Q, K, worst residual in dB) of the second-order low-pass fitted to the
    complex response h: linear least squares on 1/H, then least squares on log H."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 4 or not np.all(np.isfinite(h)):
        raise lb.BenchError("a fit needs four or more finite points, f and H of one length")
    if np.any(h == 0):
        raise lb.BenchError("the response is zero at some frequency")
    # 1/H = a + b s + c s^2 in s normalised to the band's middle
    f_ref = math.sqrt(f[0] * f[-1])
    s = 1j * f / f_ref
    cols = np.column_stack([np.ones_like(s), s, s * s])
    # weighted by |H|, so that each point's error is relative, not grown with |1/H|
    wt = np.abs(h)[:, None]
    lhs = np.vstack([(wt * cols).real, (wt * cols).imag])
    rhs = np.concatenate([(wt[:, 0] / h).real, (wt[:, 0] / h).imag])
    (a, b, c), *_ = np.linalg.lstsq(lhs, rhs, rcond=None)
    if not (a * c > 0 and a * b > 0):
        raise lb.BenchError(f"not a second-order low-pass: 1/H = {a:.4g} + {b:.4g} s' "
                            f"+ {c:.4g} s'^2 (s' = s / (2 pi {f_ref:.4g} Hz))")
    w0 = math.sqrt(a / c)
    start = [math.log(w0), math.log(a / (w0 * b)), 1.0 / a]

    def model(x):
        return lp2(f, f_ref * math.exp(x[0]), math.exp(x[1]), x[2])

    def residual(x):
        e = np.log(model(x) / h)
        return np.concatenate([e.real, e.imag])

    sol = least_squares(residual, start, x_scale=[1.0, 1.0, abs(start[2])])
    if not sol.success:
        raise lb.BenchError(f"the second-order fit did not converge: {sol.message}")
    worst_db = float(np.max(np.abs(20.0 * np.log10(np.abs(model(sol.x) / h)))))
    return f_ref * math.exp(sol.x[0]), math.exp(sol.x[1]), float(sol.x[2]), worst_db


def bench(env):
    code, _ = lb.trim_code(env)
    nodes = sorted({n for pairs in SECTIONS.values() for pair in pairs for n in pair})
    analysis = ("ac dec 40 20k 20Meg\n"
                f"write fit_ac.raw {' '.join(f'v({n})' for n in nodes)}")
    lb.run_at_code(env, env.header, code, "fit", analysis, "fits: filter at the point")
    lb.check_op(env.dir, "fit")
    r = lb.read_raw(env.dir / "fit_ac.raw")
    try:
        f, h = lb.mac.response(r, "outp", "outn", "inp", "inn")
        fc = lb.fc_of(f, h)
        band = (f >= FIT_F_HZ[0] * (1 - 1e-9)) & (f <= FIT_F_HZ[1] * (1 + 1e-9))
        fits = {name: fit_lp2(f[band], lb.mac.response(r, *out, *inp)[1][band])
                for name, (inp, out) in SECTIONS.items()}
    except lb.MeasError as err:
        raise lb.BenchError(str(err)) from err
    lb.figure("code", code)
    lb.figure("fc_mhz", fc / 1e6)
    for name, (fo, q, k, worst_db) in fits.items():
        lb.figure(f"{name}_fo_mhz", fo / 1e6)
        lb.figure(f"{name}_q", q)
        lb.figure(f"{name}_k_db", 20.0 * math.log10(abs(k)))
        lb.figure(f"{name}_fo_err_pct", 100.0 * (fo / fc - 1.0))
        lb.figure(f"{name}_q_err_pct", 100.0 * (q / Q_DESIGN[name] - 1.0))
        lb.figure(f"{name}_resid_db", worst_db)


if __name__ == "__main__":
    lb.main(bench)
