# ---------------------------------------------------------------------------
# __main__.py  command line of the benches' post scripts
# ---------------------------------------------------------------------------

import argparse
import cmath
import math
import re
import sys

from meas import MeasError, read
from meas import ac, thd, tones

# ---- numbers

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}

INVERTED_GAIN_DB = -100.0  # printed for an inverted response, so the gain row fails


def number(text):
    """A float, with an optional SPICE suffix (case-insensitive) and no unit."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\s*",
                     text, re.IGNORECASE)
    if not m:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def whole(text):
    value = number(text)
    if not value.is_integer() or value < 1:
        raise argparse.ArgumentTypeError(f"not a whole number of 1 or more: {text!r}")
    return int(value)


def fmt(x, decimals):
    """Fixed decimals and no negative zero. Never an exponent, which sign-off
    could read as a missing unit prefix."""
    x = round(float(x), decimals)
    return f"{x if x != 0 else 0.0:.{decimals}f}"


# ---- commands

def run_ac(a):
    raw = read(a.raw)
    inp, inn = a.inputs if a.inputs else (None, None)
    freq, H = ac.response(raw, a.out[0], a.out[1], inp, inn)
    gain_db, sign = ac.dc_gain(freq, H)
    fc = ac.cutoff_hz(freq, H)
    lines = []
    if sign < 0:
        lines.append(f"inverted: the signed DC gain is -{10 ** (gain_db / 20):.6g} "
                     f"({fmt(gain_db, 4)} dB, phase {math.degrees(cmath.phase(H[0])):.1f} deg, at {freq[0]:g} Hz); "
                     f"gain_db is printed as {INVERTED_GAIN_DB:g} so the gain row fails")
        gain_db = INVERTED_GAIN_DB
    lines += [f"gain_db = {fmt(gain_db, 4)}", f"gain_sign = {sign:+d}", f"fc_mhz = {fmt(fc / 1e6, 5)}"]
    return lines


def _tran(a):
    raw = read(a.raw)
    if raw.is_complex:
        raise MeasError(f"{a.raw}: plot {raw.plotname!r} is not a transient (complex data)")
    return raw.x, raw.v(a.out[0]) - raw.v(a.out[1])


def run_thd(a):
    t, y = _tran(a)
    return [f"thd_pct = {fmt(thd.thd_pct(t, y, a.f0, a.start, a.periods, a.nharm), 5)}"]


def run_tones(a):
    if not a.amp > 0:
        raise MeasError(f"--amp must be positive, not {a.amp:g}")
    t, y = _tran(a)
    a1 = tones.amplitude(t, y, a.f1, a.start, a.stop)
    a2 = tones.amplitude(t, y, a.f2, a.start, a.stop)
    if a1 == 0.0 or a2 == 0.0:
        raise MeasError(f"a tone is absent: A({a.f1:g} Hz) = {a1:g}, A({a.f2:g} Hz) = {a2:g}")
    g1 = 20 * math.log10(a1 / a.amp)
    g2 = 20 * math.log10(a2 / a.amp)
    return [f"g1_db = {fmt(g1, 4)}", f"g2_db = {fmt(g2, 4)}", f"selectivity_db = {fmt(g1 - g2, 4)}"]


# ---- command line

def parser():
    p = argparse.ArgumentParser(
        prog="python3 -m meas",
        description="Command line of the measurement code, for the benches' post scripts.")
    sub = p.add_subparsers(dest="cmd", required=True)

    def common(name, help_):
        s = sub.add_parser(name, help=help_)
        s.add_argument("raw", help="ngspice raw file (binary or ascii)")
        s.add_argument("--out", nargs=2, required=True, metavar=("OUTP", "OUTN"),
                       help="output pair: the figure is taken on v(OUTP) - v(OUTN)")
        return s

    s = common("ac", "signed DC gain and -3 dB cutoff of an AC plot")
    s.add_argument("--in", dest="inputs", nargs=2, metavar=("INP", "INN"),
                   help="input pair (the response is over v(INP) - v(INN)); default 1")
    s.set_defaults(run=run_ac)

    s = common("thd", "THD over whole periods of a transient plot")
    s.add_argument("--f0", type=number, required=True, help="fundamental, Hz")
    s.add_argument("--start", type=number, required=True, help="window start, s")
    s.add_argument("--periods", type=whole, required=True, help="whole periods in the window")
    s.add_argument("--nharm", type=whole, default=9, help="highest harmonic (default 9)")
    s.set_defaults(run=run_thd)

    s = common("tones", "two tones' gains and their difference in a transient plot")
    s.add_argument("--f1", type=number, required=True, help="first tone, Hz")
    s.add_argument("--f2", type=number, required=True, help="second tone, Hz")
    s.add_argument("--start", type=number, required=True, help="window start, s")
    s.add_argument("--stop", type=number, required=True, help="window stop, s")
    s.add_argument("--amp", type=number, default=1.0, help="input amplitude of each tone (default 1)")
    s.set_defaults(run=run_tones)
    return p


def main(argv=None):
    a = parser().parse_args(argv)
    try:
        lines = a.run(a)
    except MeasError as e:
        print(f"meas {a.cmd}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
