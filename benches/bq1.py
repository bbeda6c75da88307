# ---------------------------------------------------------------------------
# bq1.py  biquad1's pole frequency after trim, in the filter
# ---------------------------------------------------------------------------
"""Bench bq1 (command). biquad1 stands in the filter's own fixture: fed from 10 kOhm a side,
loaded by biquad2 as in lpf, with the bias and the master CMFB. The bench's one cell is
biquad1 ($SIGNOFF_NETLIST: its extracted netlist, or with --schematic its schematic); the
fixture's cells (bias, cmfb, biquad2 and its gm) are read from their schematics in cells/.

Prints code (the trim search on the nominal circuit at 0.6 V, 27 C of the run's process,
holding biquad1's pole frequency nearest 1 MHz), fo_mhz (the pole frequency at that code at
the run's point), fo_mid_mhz (at code 4) and the search's fo_trim<k>_mhz.
"""
import math
import re

import numpy as np

import lpfbench as lb

# biquad1's outputs inside lpf
OUT = ("xdut.m1p", "xdut.m1n")
FIXTURE = ("bias", "cmfb", "biquad2", "gm")


def pole_hz(f, h):
    """The -90 degree point of a low-pass section: the first frequency where the phase,
    unwrapped from its low-frequency value, reaches -90 degrees; linear in log f."""
    phase = np.degrees(np.unwrap(np.angle(h)))
    if abs(phase[0]) > 10.0:
        raise lb.BenchError(f"phase {phase[0]:.1f} deg at {f[0]:g} Hz: not a low-pass start")
    below = np.nonzero(phase <= -90.0)[0]
    if below.size == 0 or below[0] == 0:
        raise lb.BenchError(f"no -90 degree point between {f[0]:g} and {f[-1]:g} Hz")
    k = below[0]
    lf = np.log10(f)
    frac = (phase[k - 1] + 90.0) / (phase[k - 1] - phase[k])
    return 10.0 ** (lf[k - 1] + frac * (lf[k] - lf[k - 1]))


def with_fixture(env):
    """The run's netlist and the fixture's cells in one file, which the decks include."""
    text = env.netlist.read_text()
    lines = [f".include {env.netlist}"]
    for cell in FIXTURE:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            lines.append(f".include {lb.ROOT / 'cells' / (cell + '.spice')}")
    path = env.dir / "bq1_cells.spice"
    path.write_text("* biquad1 from the run, its fixture from cells/\n" + "\n".join(lines) + "\n")
    env.netlist = path


def bench(env):
    with_fixture(env)
    code, fos = lb.search_code(env, tag="search", out=OUT, measure=pole_hz)
    fo = {c: lb.fc_at_point(env, env.header, c, f"pt_{c}", out=OUT, measure=pole_hz)[0]
          for c in sorted({code, 4})}
    for c in sorted(fos):
        lb.figure(f"fo_trim{c}_mhz", fos[c] / 1e6)
    lb.figure("code", code)
    lb.figure("fo_mhz", fo[code] / 1e6)
    lb.figure("fo_mid_mhz", fo[4] / 1e6)
    if not all(math.isfinite(v) for v in fo.values()):
        raise lb.BenchError("a pole frequency is not finite")


if __name__ == "__main__":
    lb.main(bench)
