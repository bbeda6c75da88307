# ---------------------------------------------------------------------------
# biquad.py  each biquad's fo, Q and DC gain in situ
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lpfbench as lb  # noqa: E402


def fit_lp2(f, h):
    """(fo_hz, Q, K) of 1/H = (1 - w^2/w0^2 + j w/(w0 Q)) / K, by least squares."""
    w = 2 * np.pi * f
    y = 1.0 / h
    # Re(1/H) = a + b w^2, Im(1/H) = c w
    A = np.vstack([np.ones_like(w), w ** 2]).T
    (a, b), *_ = np.linalg.lstsq(A, y.real, rcond=None)
    c = float(np.sum(y.imag * w) / np.sum(w * w))
    if a <= 0 or b >= 0 or c <= 0:
        raise lb.BenchError(f"not a second-order low-pass: a={a:.3g} b={b:.3g} c={c:.3g}")
    w0 = np.sqrt(-a / b)
    return w0 / (2 * np.pi), a / (c * w0), 1.0 / a


def bench(env):
    body = lb.SUPPLIES + """\
vsig sig 0 dc 0 ac 1
.control
set num_threads=1
%sac dec 40 20k 20Meg
write bq.raw v(outp) v(outn) v(inp) v(inn) v(xdut.m1p) v(xdut.m1n)
.endc
""" % lb.OPTRAN_LINE
    deck = env.dir / "bq.sp"
    deck.write_text(lb.deck_text("biquads in situ", env.header, env.netlist, body))
    lb.run_ngspice(deck)
    r = lb.read_raw(env.dir / "bq.raw")
    f = r.x.real
    vin = r.v("inp") - r.v("inn")
    vm = r.v("xdut.m1p") - r.v("xdut.m1n")
    vo = r.v("outp") - r.v("outn")
    # 20 kHz to 2 MHz, below the parasitic poles
    sel = (f >= 20e3) & (f <= 2e6)
    # biquad1 from the input to m1, biquad2 from m1 to the output
    for k, h in ((1, vm / vin), (2, vo / vm)):
        fo, q, gain = fit_lp2(f[sel], h[sel])
        lb.figure(f"fo{k}_mhz", fo / 1e6)
        lb.figure(f"q{k}", q)
        lb.figure(f"k{k}_db", 20 * np.log10(abs(gain)))
    ff, hh = lb.mac.response(r, "outp", "outn", "inp", "inn")
    lb.figure("fc_mhz", lb.fc_of(ff, hh) / 1e6)


if __name__ == "__main__":
    lb.main(bench)
