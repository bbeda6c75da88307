# ---------------------------------------------------------------------------
# bq1.py  biquad1's pole frequency after trim, in the filter
# ---------------------------------------------------------------------------

import math
import re

import numpy as np

import lpfbench as lb

# biquad1's outputs inside lpf
OUT = ("xdut.m1p", "xdut.m1n")
FIXTURE = ("bias", "cmfb", "biquad2", "gm")


def pole_hz(f, h):
    """First frequency (Hz) where the unwrapped phase of a low-pass section reaches
    -90 degrees, interpolated in log f."""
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
    """Points env.netlist at one file with the run's netlist (biquad1) and the fixture's
    cells that it lacks, read from their schematics in cells/ also for an extracted run."""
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
    # trim on biquad1's pole frequency, not on the filter's cutoff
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
