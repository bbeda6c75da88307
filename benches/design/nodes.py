# ---------------------------------------------------------------------------
# nodes.py  each filter node's capacitance, split by its source
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lpfbench as lb  # noqa: E402

CODE = 4
# the split at the filter's fo, and a second look below it
FREQS = (("", 1e6), ("_100k", 100e3))
# total node capacitance a side (architecture, Scaling and budgets)
DESIGN_PF = {"bq1_a": 1.08, "bq1_out": 3.70, "bq2_a": 2.61, "out": 1.53}
SECTIONS = {"bq1": ("bq1_a", "bq1_out"), "bq2": ("bq2_a", "out")}
PARTS = ("mim", "wells", "drains", "sense", "feedfwd", "wiring", "damping", "load")
CELL_PARTS = ("wells", "drains", "sense", "feedfwd")
MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
# the other filter nodes are held at AC ground through these while one pair is driven
C_HOLD_F = 1e-3
C_OPEN_F = 1e-21
# PSP operating-point variables; sdint -1 means the model's drain is the instance's source
INTRINSIC = {x: [y for y in "dgsb" if y != x] for x in "dgsb"}
JUNCTIONS = (("g", "s", "cgsol"), ("g", "d", "cgdol"), ("b", "s", "cjs"), ("b", "d", "cjd"))
MOS_VARS = (["sdint", "ids"] + [f"c{x}{x}" for x in "dgsb"]
            + [f"c{x}{y}" for x in "dgsb" for y in INTRINSIC[x]]
            + [v for _, _, v in JUNCTIONS])
# sense strings (l=50u), and the power-up hold (l=0.13u)
STRING_L_MIN = 40e-6
HOLD_L_MAX = 0.2e-6
# operating point of the AC runs against the op's
IDS_RTOL = 1e-3
IDS_ATOL = 1e-10
# sum of the parts against the AC total
AC_TOL_PCT = 5.0


def si(text):
    m = re.fullmatch(r"([-+\d.e]+)(meg|[fpnumk]?)", text)
    if not m:
        raise lb.BenchError(f"cannot read the value {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


class Leaf:
    """One element under the top level, its nets by their flat names."""

    def __init__(self, path, model, nets, params):
        self.path, self.model, self.nets, self.params = path, model, nets, params

    @property
    def length(self):
        return si(self.params.get("l", "0"))


def flatten(subs, top):
    leaves = []

    def walk(elems, path, ports):
        def net(n):
            if n in ("0", "gnd"):
                return "0"
            if n in ports:
                return ports[n]
            return f"{path}.{n}" if path else n

        for tok in elems:
            name = tok[0]
            full = f"{path}.{name}" if path else name
            plain = [t for t in tok[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
            if name[0] == "x":
                model, nets = plain[-1], [net(n) for n in plain[:-1]]
                if model in subs:
                    sub_ports, body = subs[model]
                    walk(body, full, dict(zip(sub_ports, nets)))
                else:
                    leaves.append(Leaf(full, model, nets, params))
            elif name[0] in "crlvi":
                leaves.append(Leaf(full, name[0], [net(n) for n in plain[:2]], params))
            elif name[0] in "eg":
                leaves.append(Leaf(full, name[0], [net(n) for n in plain[:4]], params))
            else:
                raise lb.BenchError(f"element {full} of unknown kind")

    walk(top, "", {})
    return leaves


# ---- strings and damping resistor
def is_string(lf):
    return lf.model in MOS_MODELS and lf.length >= STRING_L_MIN


def strings_from(leaves, start, stops):
    """The sense-string devices reached from start through their channels, up to the
    nets in stops (the sense nodes, which drive the loads' gates)."""
    devs, seen, todo = [], {start}, [start]
    strings = [lf for lf in leaves if is_string(lf)]
    while todo:
        at = todo.pop()
        for lf in strings:
            d, _, s, _ = lf.nets
            if lf in devs or at not in (d, s):
                continue
            devs.append(lf)
            other = s if at == d else d
            if other not in seen:
                seen.add(other)
                if other not in stops:
                    todo.append(other)
    return devs


def damping_chain(leaves, p, n):
    """The rppd elements that join p and n through their own nets."""
    rppd = [lf for lf in leaves if lf.model == "rppd"]
    seen, todo, chain = {p}, [p], []
    while todo:
        at = todo.pop()
        for lf in rppd:
            if lf in chain or at not in lf.nets[:2]:
                continue
            chain.append(lf)
            for nt in lf.nets[:2]:
                if nt not in seen and nt != "0":
                    seen.add(nt)
                    if nt != n:
                        todo.append(nt)
    return chain if n in seen else []


def channel(lf):
    """The two nets a device conducts between."""
    return (lf.nets[0], lf.nets[2]) if lf.model in MOS_MODELS else tuple(lf.nets[:2])


def copy_lines(tag, devs, driven):
    """A copy of devs whose nets in driven follow the real nets through unity VCVSs
    (e<tag>_<j>, whose current is the copy's); inner nets are the copy's own, and
    gates and wells stay on the real nets."""
    inner = {nt for lf in devs for nt in channel(lf) if nt not in driven}

    def rename(nt):
        if nt in driven:
            return f"{tag}_{driven.index(nt)}"
        if nt in inner:
            return f"{tag}_" + re.sub(r"\W", "_", nt)
        return nt

    out = [f"e{tag}_{j} {tag}_{j} 0 {nt} 0 1" for j, nt in enumerate(driven)]
    for k, lf in enumerate(devs):
        nets = " ".join(rename(nt) for nt in lf.nets)
        params = " ".join(f"{a}={b}" for a, b in lf.params.items())
        out.append(f"x{tag}_{k} {nets} {lf.model} {params}")
    return out


# ---- deck
def mos_name(leaf):
    return f"@n.{leaf.path}.n{leaf.model}"


def cap_name(leaf):
    if leaf.model in ("cap_cmim", "cparasitic"):
        return f"@c.{leaf.path}.c1[capacitance]"
    if "." in leaf.path:
        return f"@c.{leaf.path}[capacitance]"
    return f"@{leaf.path}[capacitance]"


def print_lines(exprs, chunk=12):
    return "".join("print " + " ".join(exprs[k:k + chunk]) + "\n"
                   for k in range(0, len(exprs), chunk))


def sides(pair):
    p, n = pair
    return (("p", p, n), ("n", n, p))


def ac_lines(pairs, copies, mos):
    """Control lines: the pair under test driven +1 / -1 A, the other pairs held, at
    each frequency; then every device's drain current, to compare with the op's."""
    out = []
    for key, (p, n) in pairs.items():
        for other in pairs:
            c = C_OPEN_F if other == key else C_HOLD_F
            out += [f"alter chold_{other}_p = {c:g}", f"alter chold_{other}_n = {c:g}"]
        out += [f"alter @iinj_{key}_p[acmag] = 1", f"alter @iinj_{key}_n[acmag] = 1"]
        for suffix, f in FREQS:
            w = f"{2 * math.pi * f:.10g}"
            out += [f"ac lin 1 {f:g} {f:g}",
                    f"let acd_{key}{suffix} = imag(2/(v({p})-v({n})))/{w}",
                    f"print acd_{key}{suffix}"]
            for tag, side_net in copies[key]:
                out += [f"let {tag}{suffix} = imag(-i(e{tag}_0)/v({side_net}))/{w}",
                        f"print {tag}{suffix}"]
        out += [f"alter @iinj_{key}_p[acmag] = 0", f"alter @iinj_{key}_n[acmag] = 0",
                f"echo ac_op {key}",
                print_lines([f"{mos_name(lf)}[ids]" for lf in mos]).rstrip()]
    for other in pairs:
        out += [f"alter chold_{other}_p = {C_OPEN_F:g}", f"alter chold_{other}_n = {C_OPEN_F:g}"]
    return "\n".join(out) + "\n"


# ---- log reading
VALUE_RE = re.compile(r"^(\S+)\s*=\s*([-+\d.eE]+)\s*$")


def read_values(log):
    """Printed values; the drain currents after echo ac_op KEY are that AC run's."""
    vals, section, ac_ops = {}, None, {}
    for ln in log.splitlines():
        s = ln.strip()
        if s.startswith("ac_op "):
            section = s.split()[1]
            ac_ops[section] = {}
            continue
        m = VALUE_RE.match(s)
        if not m:
            continue
        name, value = m.group(1).lower(), float(m.group(2))
        if section and name.endswith("[ids]"):
            ac_ops[section][name] = value
        else:
            vals[name] = value
    return vals, ac_ops


def need(vals, name):
    if name not in vals:
        raise lb.BenchError(f"{name} was not printed")
    return vals[name]


# ---- split
def mos_parts(leaf, vals, p, n):
    """{part: F} of one MOS on node p. Each terminal on p takes its capacitance to the
    device's other terminals, one on the partner n counted twice, any other once. A
    device whose well is on p counts whole under wells."""
    d, g, s, b = leaf.nets
    sdint = need(vals, f"{mos_name(leaf)}[sdint]")
    term = {"d": d, "g": g, "s": s, "b": b} if sdint > 0 else {"d": s, "g": g, "s": d, "b": b}

    def c(var):
        return need(vals, f"{mos_name(leaf)}[{var}]")

    def factor(y):
        return {p: 0.0, n: 2.0}.get(term[y], 1.0)

    out = {}
    for x in "dgsb":
        if term[x] != p:
            continue
        cap = sum(c(f"c{x}{y}") * factor(y) for y in INTRINSIC[x])
        for a, z, var in JUNCTIONS:
            if x == a:
                cap += c(var) * factor(z)
            elif x == z:
                cap += c(var) * factor(a)
        if leaf.length <= HOLD_L_MAX:
            part = "sense"
        elif term["b"] == p and leaf.model == "sg13_lv_pmos":
            part = "wells"
        elif x in "ds":
            part = "drains"
        else:
            raise lb.BenchError(f"{leaf.path} has its {x} terminal on {p}")
        out[part] = out.get(part, 0.0) + cap
    return out


def static_parts(leaves, vals, p, n):
    """The parts that the op gives, strings and damping resistor left out."""
    parts = dict.fromkeys(PARTS + ("dummies",), 0.0)
    for lf in leaves:
        if p not in lf.nets or is_string(lf) or lf.model in ("rppd", "r", "i"):
            continue
        if lf.model in MOS_MODELS:
            for k, v in mos_parts(lf, vals, p, n).items():
                parts[k] += v
            # dummies (d = g = s) in the input devices' wells, a share of wells
            if len(set(lf.nets[:3])) == 1:
                parts["dummies"] += sum(mos_parts(lf, vals, p, n).values())
            continue
        other = lf.nets[1] if lf.nets[0] == p else lf.nets[0]
        factor = 2.0 if other == n else 1.0
        if lf.model == "cap_cmim":
            part = "mim" if other == "0" else "feedfwd"
        elif lf.model == "cparasitic" or (lf.model == "c" and "." in lf.path):
            part = "wiring"
        elif lf.model == "c":
            part = "load"
        else:
            raise lb.BenchError(f"{lf.path} ({lf.model}) on {p} has no part")
        parts[part] += factor * need(vals, cap_name(lf).lower())
    return parts


def bench(env):
    texts = [env.netlist.read_text(), (lb.ROOT / "cells" / "lpf.spice").read_text(),
             (lb.ROOT / "benches" / "fixture.inc").read_text()]
    subs, top = lb.read_spice(texts)
    leaves = flatten(subs, [t for t in top if t[0] in ("xdut", "clp", "cln")])
    pairs = dict(lb.CM_PAIRS)
    nodes = {nt for pn in pairs.values() for nt in pn}
    mos = [lf for lf in leaves if lf.model in MOS_MODELS and nodes & set(lf.nets)]
    caps = [lf for lf in leaves
            if lf.model in ("cap_cmim", "cparasitic", "c") and nodes & set(lf.nets)]
    if not mos:
        raise lb.BenchError("no device found on the filter nodes")
    # sense nodes: the nets that drive a gate other than a string's
    stops = {lf.nets[1] for lf in leaves if lf.model in MOS_MODELS and not is_string(lf)}

    # The deck's first node is the op plot's scale, which the op's raw file lists once
    # more if it is also a saved node.
    lines = ["rscale nodes_scale 0 1k"]
    copies = {}
    for key, pair in pairs.items():
        p, n = pair
        lines += [f"iinj_{key}_p 0 {p} dc 0 ac 0", f"iinj_{key}_n {n} 0 dc 0 ac 0",
                  f"chold_{key}_p {p} 0 {C_OPEN_F:g}", f"chold_{key}_n {n} 0 {C_OPEN_F:g}"]
        copies[key] = []
        for side, s, t in sides(pair):
            devs = strings_from(leaves, s, stops)
            if devs:
                ends = sorted({nt for lf in devs for nt in channel(lf)} & stops)
                lines += copy_lines(f"cs_{key}_{side}", devs, [s] + ends)
                copies[key].append((f"cs_{key}_{side}", s))
            chain = damping_chain(leaves, s, t)
            if chain:
                lines += copy_lines(f"cd_{key}_{side}", chain, [s, t])
                copies[key].append((f"cd_{key}_{side}", s))

    op_print = [f"{mos_name(lf)}[{v}]" for lf in mos for v in MOS_VARS]
    op_print += [cap_name(lf) for lf in caps]
    analysis = print_lines(op_print) + ac_lines(pairs, copies, mos)
    header = env.header + "\n".join(lines) + "\n"
    log = lb.run_at_code(env, header, CODE, "nodes", analysis, "node capacitance")
    lb.check_op(env.dir, "nodes")
    vals, ac_ops = read_values(log)

    for key in pairs:
        if key not in ac_ops:
            raise lb.BenchError(f"the AC run of {key} printed no operating point")
        for lf in mos:
            name = f"{mos_name(lf)}[ids]".lower()
            a, b = need(vals, name), need(ac_ops[key], name)
            if abs(a - b) > IDS_RTOL * abs(a) + IDS_ATOL:
                raise lb.BenchError(f"AC run of {key}: {name} {b:.4g} A, op {a:.4g} A")

    lb.figure("code", CODE)
    totals, worst = {}, 0.0
    for key, pair in pairs.items():
        for suffix, _ in FREQS:
            side_parts = []
            for side, s, t in sides(pair):
                parts = static_parts(leaves, vals, s, t)
                for part, tag in (("sense", "cs"), ("damping", "cd")):
                    tag = f"{tag}_{key}_{side}"
                    if (tag, s) in copies[key]:
                        parts[part] += need(vals, tag + suffix)
                side_parts.append(parts)
            # a side: the mean of the two
            parts = {k: 0.5 * (side_parts[0][k] + side_parts[1][k]) for k in side_parts[0]}
            total = sum(parts[k] for k in PARTS)
            ac = need(vals, f"acd_{key}{suffix}")
            diff = 100.0 * (total - ac) / ac
            worst = max(worst, abs(diff))
            if suffix:
                lb.figure(f"{key}_total{suffix}_ff", total * 1e15)
                lb.figure(f"{key}_ac{suffix}_ff", ac * 1e15)
                lb.figure(f"{key}_sum_vs_ac{suffix}_pct", diff)
                continue
            totals[key] = total
            for k in PARTS + ("dummies",):
                lb.figure(f"{key}_{k}_ff", parts[k] * 1e15)
            lb.figure(f"{key}_cells_ff", 1e15 * sum(parts[k] for k in CELL_PARTS))
            lb.figure(f"{key}_total_ff", total * 1e15)
            lb.figure(f"{key}_ac_ff", ac * 1e15)
            lb.figure(f"{key}_sum_vs_ac_pct", diff)
            lb.figure(f"{key}_p_minus_n_ff",
                      1e15 * sum(side_parts[0][k] - side_parts[1][k] for k in PARTS))
            lb.figure(f"{key}_design_ff", DESIGN_PF[key] * 1e3)
            lb.figure(f"{key}_vs_design_pct", 100.0 * (total / (DESIGN_PF[key] * 1e-12) - 1))
            lb.figure(f"{key}_mim_pct", 100.0 * parts["mim"] / total)
            # the feed-forward capacitors are MIMs too
            lb.figure(f"{key}_mim_all_pct", 100.0 * (parts["mim"] + parts["feedfwd"]) / total)
            lb.figure(f"{key}_devices_pct",
                      100.0 * sum(parts[k] for k in ("wells", "drains", "sense")) / total)
    # fo follows gmb / sqrt(C1 C2)
    for sec, (a, b) in SECTIONS.items():
        lb.figure(f"{sec}_sqrt_c1c2_ff", 1e15 * math.sqrt(totals[a] * totals[b]))
        lb.figure(f"{sec}_sqrt_c1c2_design_ff", 1e3 * math.sqrt(DESIGN_PF[a] * DESIGN_PF[b]))
    if worst > AC_TOL_PCT:
        raise lb.BenchError(f"the parts' sum is {worst:.1f}% from the AC total")


if __name__ == "__main__":
    lb.main(bench)
