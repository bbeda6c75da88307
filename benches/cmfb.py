# ---------------------------------------------------------------------------
# cmfb.py  loop gain of the master common-mode loop in the filter
# ---------------------------------------------------------------------------

import math

import numpy as np

import lpfbench as lb

# The loop opens at M11's gate (pin g of cmfb_ea), which every path back to vcmc passes:
# through the master, and through the cells' output CM into vbp and the master's inputs.
# Middlebrook's two injections, one AC run each, give the loop gain with the load that
# each side puts on the other.
EA_CELL = "cmfb_ea"
EA_DRIVER_PIN = "e"
EA_GATE_PIN = "g"
PREFIX = "cm_"
AC_LINE = "ac dec 40 100 100Meg"
# vcmc's settling in the power-up, and its distance from each rail (DR12)
VCMC_TOL_V = 5e-3


def inlined(pins, body, actual, prefix):
    """A subckt's body written in the cell above: formal pins renamed to actual nodes,
    internal nodes and instances prefixed."""
    if len(pins) != len(actual):
        raise lb.BenchError(f"pin count {len(pins)} against {len(actual)} nodes")
    node = dict(zip(pins, actual))
    out = []
    for words in body:
        if not words[0].startswith("x"):
            raise lb.BenchError(f"the cmfb cell holds a device line, not an instance: "
                                f"{' '.join(words)}")
        args = words[1:-1]
        if any("=" in w for w in args):
            raise lb.BenchError(f"an instance of the cmfb cell takes parameters: "
                                f"{' '.join(words)}")
        nodes = [node.get(a, prefix + a) for a in args]
        out.append([words[0][0] + prefix + words[0][1:]] + nodes + [words[-1]])
    return out


def opened_lpf(netlist_text, lpf_text):
    """lpf.spice's lpf with its xcmfb line replaced by the cmfb cell's body, in which the
    error amplifier's g pin is on a node of its own; the break sources sit between e and g."""
    nets, _ = lb.read_spice([netlist_text, lpf_text])
    for name in ("cmfb", EA_CELL, "lpf"):
        if name not in nets:
            raise lb.BenchError(f"the netlist and cells/lpf.spice hold no subckt {name}")
    ea_pins = nets[EA_CELL][0]
    k_e, k_g = ea_pins.index(EA_DRIVER_PIN), ea_pins.index(EA_GATE_PIN)
    lpf_pins, lpf_body = nets["lpf"]
    body, n_cmfb = [], 0
    for words in lpf_body:
        if words[-1] != "cmfb":
            body.append(" ".join(words))
            continue
        n_cmfb += 1
        inst = inlined(nets["cmfb"][0], nets["cmfb"][1], words[1:-1], PREFIX)
        ea = [w for w in inst if w[-1] == EA_CELL]
        if len(ea) != 1:
            raise lb.BenchError(f"the cmfb cell holds {len(ea)} instances of {EA_CELL}")
        ea = ea[0]
        if ea[1 + k_e] != ea[1 + k_g]:
            raise lb.BenchError("the cmfb cell does not tie the error amplifier's e and g")
        e_node = ea[1 + k_e]
        g_node = e_node + "_g"
        ea[1 + k_g] = g_node
        body += [" ".join(w) for w in inst]
        # voltage injection (v(g) - v(e)) and current injection into e
        body.append(f"vbrk {g_node} {e_node} dc 0 ac 0")
        body.append(f"iinj 0 {e_node} dc 0 ac 0")
    if n_cmfb != 1:
        raise lb.BenchError(f"lpf holds {n_cmfb} instances of cmfb")
    return (f".subckt lpf {' '.join(lpf_pins)}\n" + "\n".join(body) + "\n.ends lpf\n",
            e_node, g_node)


def loop_gain(tv, ti):
    """Middlebrook: the loop gain from the voltage and the current injection's ratios."""
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(f, t):
    """(pm_deg, ugf_hz, phase_wraps) at the first 0 dB crossing. The margin is -180 where
    the loop gain is under 1 everywhere, where the folded phase passes 180 degrees below
    the crossover (a resonance of the loops that share vbp and vcmref), or where the DC
    loop gain has the positive-feedback sign (DR7)."""
    db = 20.0 * np.log10(np.abs(t))
    below = np.nonzero((db[1:] < 0) & (db[:-1] >= 0))[0]
    if t[0].real <= 0 or not len(below):
        return -180.0, 0.0, 0
    k = int(below[0]) + 1
    wraps = int(np.sum(np.abs(np.diff(np.degrees(np.angle(t[:k])))) > 180.0))
    ph = np.degrees(np.unwrap(np.angle(t)))
    a = db[k - 1] / (db[k - 1] - db[k])
    ugf = f[k - 1] + a * (f[k] - f[k - 1])
    ph_u = ph[k - 1] + a * (ph[k] - ph[k - 1])
    pm = 180.0 - abs((ph_u + 180.0) % 360.0 - 180.0)
    return (-180.0 if wraps else pm), ugf, wraps


def bench(env):
    # A loop with the positive-feedback sign latches the filter, and the trim search then
    # finds no running filter: the loop is read at code 4, and its sign decides (DR7).
    try:
        code, _ = lb.trim_code(env)
        search_err = None
    except lb.BenchError as err:
        code, search_err = 4, err
    lpf_open, e_node, g_node = opened_lpf(env.netlist.read_text(),
                                          (lb.ROOT / "cells" / "lpf.spice").read_text())
    vbrk, iinj = "v.xdut.vbrk", "i.xdut.iinj"
    e, g = f"xdut.{e_node}", f"xdut.{g_node}"
    analysis = f"""\
alter @vsig[acmag] = 0
alter @{vbrk}[acmag] = 1
{AC_LINE}
write loop_v.raw v({e}) v({g})
alter @{vbrk}[acmag] = 0
alter @{iinj}[acmag] = 1
{AC_LINE}
write loop_i.raw {vbrk}#branch
"""
    tag = "loop"
    lb.run_at_code(env, env.header, code, tag, analysis, "master CMFB loop in the filter",
                   lpf=lpf_open)
    rv = lb.read_raw(env.dir / "loop_v.raw")
    ri = lb.read_raw(env.dir / "loop_i.raw")
    f = rv.x.real
    tv = -rv.v(e) / rv.v(g)
    iy = -ri.v(f"i({vbrk})")
    ti = (1.0 - iy) / iy
    t = loop_gain(tv, ti)
    pm, ugf, wraps = margin(f, t)
    if search_err:
        # a latched loop (gain under 1) or one of the positive-feedback sign fails with a
        # number; any other loop leaves the search's failure standing
        if pm != -180.0:
            raise search_err
        print(f"no running filter (trim search: {search_err}); the loop at code 4 has a DC "
              f"gain of {t[0].real:+.4g}, and pm_deg is printed as -180")
        lb.figure("code", code)
        lb.figure("pm_deg", pm)
        return
    end = lb.check_op(env.dir, tag)
    pu = lb.read_raw(env.dir / f"{tag}_pu.raw")
    tt, vc = pu.x.real, pu.v("xdut.vcmc").real
    off = np.nonzero(np.abs(vc - vc[-1]) > VCMC_TOL_V)[0]
    lb.figure("code", code)
    lb.figure("dc_gain_db", 20.0 * math.log10(abs(t[0])))
    lb.figure("ugf_khz", ugf / 1e3)
    lb.figure("phase_wraps", wraps)
    lb.figure("vcmc_v", end["xdut.vcmc"])
    lb.figure("vcmc_rail_mv", 1e3 * min(end["xdut.vcmc"], env.vdd - end["xdut.vcmc"]))
    lb.figure("vcmc_settle_us", 1e6 * (tt[off[-1]] if len(off) else tt[0]))
    for k, v in lb.cm_errors_mv(end).items():
        lb.figure(f"{k}_cm_mv", v)
    lb.figure("pm_deg", pm)


if __name__ == "__main__":
    lb.main(bench)
