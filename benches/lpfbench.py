# ---------------------------------------------------------------------------
# lpfbench.py  shared driver of the filter's command benches
# ---------------------------------------------------------------------------

import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import MeasError  # noqa: E402
from meas import ac as mac  # noqa: E402
from meas import raw as mraw  # noqa: E402

# ---- trim search
TRIM_VDD = 0.6
TRIM_TEMP = 27.0
CODES = range(8)
FC_TARGET_HZ = 1.0e6

# ---- operating points
# The power-up runs 120 us, four times the 30 us in which row cm_settle holds each output
# within 5 mV of its final value (400 us while biquad2's CM ring decayed with about 65 us).
RAMP_S = 10e-6
POWERUP_S = 120e-6
# Every operating point is compared with the end of a power-up from 0 V (DR10), because
# ngspice silently turns a failed operating point into a transient one, and the CM ring
# of a biquad has an unstable balanced point.
OP_TOL_V = 5e-3
# trim search, no power-up (check_live)
LIVE_VBP_V = 0.1
LIVE_CM_MV = 50.0
LIVE_GAIN_DB = 6.0

# checked nodes, pairs by their common mode
CM_PAIRS = {
    "bq1_a": ("xdut.xbq1.ap", "xdut.xbq1.an"),
    "bq1_out": ("xdut.m1p", "xdut.m1n"),
    "bq2_a": ("xdut.xbq2.ap", "xdut.xbq2.an"),
    "out": ("outp", "outn"),
}
SINGLE_NODES = ("xdut.vbp", "xdut.vcmc", "vcmref")


# ---- run and deck
class BenchError(Exception):
    """A simulation or measurement that could not give its figure."""


class RunEnv:
    """What sign-off sets for one run of a command bench."""

    def __init__(self):
        try:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as err:
            raise BenchError(f"sign-off variable {err} is not set: run through signoff") from err
        if not self.netlist.is_file():
            raise BenchError(f"netlist {self.netlist} is missing")


def plain_header(header: str) -> str:
    """The run's header with the mismatch libraries replaced by the plain ones."""
    return "\n".join(re.sub(r"_mismatch\b", "", ln) if ln.strip().lower().startswith(".lib")
                     else ln for ln in header.splitlines()) + "\n"


def header_at(header: str, vdd: float, temp: float) -> str:
    """The run's header without mismatch, at the given supply and temperature."""
    out, n_temp, n_vdd = [], 0, 0
    for line in plain_header(header).splitlines():
        low = line.strip().lower()
        if low.startswith(".temp"):
            line, n_temp = f".temp {temp:g}", n_temp + 1
        elif re.match(r"\.param\s+vdd\s*=", low):
            line, n_vdd = f".param vdd={vdd:g}", n_vdd + 1
        out.append(line)
    if n_temp != 1 or n_vdd != 1:
        raise BenchError(f"header has {n_temp} .temp and {n_vdd} vdd lines, expected one each")
    return "\n".join(out) + "\n"


def nominal_header(header: str) -> str:
    """The trim search's circuit: no mismatch, 0.6 V and 27 C."""
    return header_at(header, TRIM_VDD, TRIM_TEMP)


def deck_text(title: str, header: str, netlist: Path, body: str, lpf=None) -> str:
    """A deck of the filter in the fixture; lpf, when given, is the text of a subckt lpf
    that the deck holds in place of cells/lpf.spice."""
    top = lpf if lpf is not None else f".include {ROOT / 'cells' / 'lpf.spice'}\n"
    return (
        f"* {title}\n{header}\n"
        f".include {netlist}\n"
        f"{top}"
        f".include {ROOT / 'benches' / 'fixture.inc'}\n"
        f"{body}\n.end\n"
    )


def run_ngspice(deck: Path) -> str:
    """Runs one deck in its own folder and returns its standard output. An error in either
    stream raises BenchError."""
    log = deck.with_suffix(".log")
    err = deck.with_suffix(".err")
    # stderr goes to its own file, because the OSDI models' warnings cut into stdout's
    # lines, and the search counts stdout's "Doing analysis" lines.
    with open(log, "w") as out_fh, open(err, "w") as err_fh:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              stdout=out_fh, stderr=err_fh, timeout=1800)
    text = log.read_text(errors="replace")
    lines = text.splitlines() + err.read_text(errors="replace").splitlines()
    bad = [ln for ln in lines
           if re.search(r"\berror\b|aborted|timestep too small|no such vector", ln, re.I)
           and "error(s)" not in ln.lower()]
    # A singular matrix fails the run, unless the gmin or source stepping right after it
    # reports that it completed (a recovered operating point).
    out_lines = text.splitlines()
    for k, ln in enumerate(out_lines):
        if re.search(r"singular matrix", ln, re.I):
            after = " ".join(out_lines[k + 1:k + 4]).lower()
            if not ("stepping completed" in after and "failed" not in after):
                bad.append(ln)
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name} (exit {proc.returncode}): "
                         + "; ".join(bad[:3]))
    return text


# ---- netlist reading
def logical_lines(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:]
            continue
        out.append(s)
    return [s.lower() for s in out]


def read_spice(texts):
    """Subcircuits {name: (ports, element lines)} and the top level's element lines, each
    line a list of lowercase tokens, continuations joined."""
    subs, top, cur = {}, [], None
    for text in texts:
        for ln in logical_lines(text):
            tok = ln.split()
            if tok[0] == ".subckt":
                cur = (tok[1], [t for t in tok[2:] if "=" not in t], [])
            elif tok[0] == ".ends":
                subs[cur[0]] = (cur[1], cur[2])
                cur = None
            elif tok[0].startswith("."):
                continue
            elif cur is not None:
                cur[2].append(tok)
            else:
                top.append(tok)
    return subs, top


# ---- decks shared by the points of one run
# Every point of a corner runs the same trim search, and every mismatch sample the same
# nominal deck. A deck whose text and included files match one already run under the
# run's spec folder takes that run's raw files and log; the first point to reach it runs
# it while the others wait on its lock.
SHARED_DIR = "shared_runs"


def deck_key(deck: Path) -> str:
    """The deck's text without its comment lines (the header names the point), each
    .include line replaced by its file's content hash. Without the kit's mismatch or
    statistical libraries a deck draws no random numbers, so its seed is left out too
    (the mismatch samples' nominal decks differ only in it)."""
    lines = [ln for ln in deck.read_text().splitlines() if not ln.lstrip().startswith("*")]
    if not any(re.match(r"\s*\.lib\s+\S+\s+\S*_(mismatch|stat)\b", ln, re.I) for ln in lines):
        lines = [re.sub(r"\bseed\s*=\s*\S+", "", ln, flags=re.I)
                 if ln.lstrip().lower().startswith(".option") else ln for ln in lines]
    h = hashlib.sha256()
    for line in lines:
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m:
            inc = Path(m.group(1))
            inc = inc if inc.is_absolute() else deck.parent / inc
            line = ".include sha256 " + hashlib.sha256(inc.read_bytes()).hexdigest()
        h.update(line.encode() + b"\n")
    return h.hexdigest()


def run_shared(deck: Path) -> str:
    """run_ngspice, or the outputs of the same deck run by another point of this run.
    Only a deck in a point folder of a spec folder (spec/BENCH/POINT) is shared."""
    spec = deck.parent.parent.parent
    if spec.name != "spec":
        return run_ngspice(deck)
    shared = spec / SHARED_DIR
    shared.mkdir(exist_ok=True)
    key = deck_key(deck)
    store = shared / key
    logs = [deck.with_suffix(".log"), deck.with_suffix(".err")]
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = store / "outputs"
        if done.is_file():
            names = done.read_text().split()
            for name in names:
                shutil.copyfile(store / name, deck.parent / name)
            deck.with_suffix(".shared").write_text(
                f"outputs and log from {SHARED_DIR}/{key}, the same deck run by another point\n")
            return deck.with_suffix(".log").read_text(errors="replace")
        before = {p.name: p.stat().st_mtime_ns for p in deck.parent.glob("*.raw")}
        text = run_ngspice(deck)
        made = [p for p in deck.parent.glob("*.raw")
                if before.get(p.name) != p.stat().st_mtime_ns]
        tmp = shared / f"{key}.tmp"
        shutil.rmtree(tmp, ignore_errors=True)
        tmp.mkdir()
        for p in made + logs:
            shutil.copyfile(p, tmp / p.name)
        (tmp / "outputs").write_text("\n".join(p.name for p in made + logs) + "\n")
        tmp.rename(store)
        return text


def temps_of(log: str):
    return [float(t) for t in re.findall(r"Doing analysis at TEMP = ([-\d.eE+]+)", log)]


# ---- deck parts
# The supplies are held at vdd for op and ac, and set to the ramp (RAMP_LINES) just before
# a power-up. A transient op, ngspice's last resort for an operating point, takes a pwl
# source at its time-0 value, so a ramp from 0 V gave an op at vdd = 0 at slow
# (doc/failures.md). optran's own ramp brings the supplies up instead.
SUPPLIES = """\
vbsup vb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddip vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
"""
OPTRAN_LINE = "optran 1 1 1 0.5u 300u 20u\n"
# A run that stops on a time step is repeated once with these smaller steps. Mismatch
# samples at slow 0 C stopped in the transient op and passed with 0.2 us steps. 1 us steps
# with a 10 us ramp for every run gave a dead op in the slow trim search.
OPTRAN_FINE_LINE = "optran 1 1 1 0.2u 300u 20u\n"
POWERUP_MAX_STEP_S = 0.5e-6
POWERUP_FINE_MAX_STEP_S = 0.1e-6
RAMP_LINES = """\
let vdd_dc = @vddip[dc]
alter @vddip[pwl] = [ 0 0 %(ramp)g $&vdd_dc ]
alter @vbsup[pwl] = [ 0 0 %(ramp)g $&vdd_dc ]
""" % {"ramp": RAMP_S}


# ---- trim code
def search_fcs(env: RunEnv, codes, tag="search", out=("outp", "outn"), measure=None):
    """The cutoff (or measure(f, H)) of the nominal circuit at the given trim codes, from one
    deck <tag>_<first code>.sp: {code: fc_hz}."""
    measure = measure or fc_of
    codes = list(codes)
    body = SUPPLIES + """\
vsig sig 0 dc 0 ac 1
.control
set num_threads=1
foreach c %(codes)s
  alterparam code=$c
  reset
  %(optran)s  op
  set fname = %(tag)s_{$c}_op.raw
  write $fname %(save)s v(vdd)
  ac dec 40 20k 20Meg
  set fname = %(tag)s_{$c}.raw
  write $fname v(%(outp)s) v(%(outn)s) v(inp) v(inn)
end
.endc
""" % {"tag": tag, "codes": " ".join(str(c) for c in codes), "outp": out[0],
       "outn": out[1], "optran": OPTRAN_LINE, "save": save_line()}
    deck = env.dir / f"{tag}_{codes[0]}.sp"
    deck.write_text(deck_text("trim search on the nominal circuit", nominal_header(env.header),
                              env.netlist, body))
    log = run_shared(deck)
    temps = temps_of(log)
    if len(temps) != 2 * len(codes) or any(abs(t - TRIM_TEMP) > 1e-6 for t in temps):
        raise BenchError(f"trim search did not run at {TRIM_TEMP} C: {temps}")
    fcs = {}
    for c in codes:
        op = read_raw(env.dir / f"{tag}_{c}_op.raw")
        vdd = float(op.v("vdd")[0].real)
        if abs(vdd - TRIM_VDD) > 1e-9:
            raise BenchError(f"trim search ran at vdd = {vdd}, not {TRIM_VDD}")
        r = read_raw(env.dir / f"{tag}_{c}.raw")
        f, h = mac.response(r, *out, "inp", "inn")
        check_live(node_cm(op, 0), vdd, 20.0 * math.log10(abs(h[0]) or 1e-300),
                   f"code {c} of the trim search")
        fcs[c] = measure(f, h)
    return fcs


def nearest_code(fcs) -> int:
    return min(fcs, key=lambda c: (abs(math.log(fcs[c] / FC_TARGET_HZ)), c))


def search_code(env: RunEnv, tag="search", out=("outp", "outn"), measure=None):
    """DR8: trim search over all eight codes of the nominal circuit; returns (code,
    {code: fc_hz}). out names the output pair and measure(f, H) the frequency held to 1 MHz
    (default: the -3 dB cutoff)."""
    fcs = search_fcs(env, CODES, tag, out, measure)
    return nearest_code(fcs), fcs


def bisect_codes(evaluate):
    """The code nearest FC_TARGET_HZ from a bisection, evaluate(code) giving its cutoff.
    Returns (code, {code: fc_hz} of the codes run)."""
    fcs = {}

    def fc(c):
        if c not in fcs:
            fcs[c] = evaluate(c)
        return fcs[c]

    lo, hi = CODES[0], CODES[-1]
    while lo < hi:
        mid = (lo + hi) // 2
        if fc(mid) >= FC_TARGET_HZ:
            hi = mid
        else:
            lo = mid + 1
    for c in (lo - 1, lo):
        if c in CODES:
            fc(c)
    run = sorted(fcs)
    if any(fcs[b] <= fcs[a] for a, b in zip(run, run[1:])):
        raise BenchError("the cutoff does not rise with the trim code: "
                         + ", ".join(f"{c}: {fcs[c]:.4g}" for c in run))
    return nearest_code({c: fcs[c] for c in (lo - 1, lo) if c in CODES}), fcs


def trim_code(env: RunEnv, tag="search", out=("outp", "outn"), measure=None):
    """DR8: the search's code from three or four codes of the nominal circuit, for the
    benches that need the code alone. The cutoff rises with the code (the cutoff bench's
    eight codes at every corner), so a bisection finds the code that the full search
    finds. Returns (code, {code: fc_hz} of the codes run)."""
    return bisect_codes(lambda c: search_fcs(env, [c], tag, out, measure)[c])


# ---- runs at a code
def read_raw(path: Path):
    try:
        return mraw.read(path)
    except MeasError as err:
        raise BenchError(str(err)) from err


def fc_of(f, h):
    try:
        return mac.cutoff_hz(f, h)
    except MeasError as err:
        raise BenchError(str(err)) from err


def save_line():
    nodes = []
    for p, n in CM_PAIRS.values():
        nodes += [p, n]
    nodes += list(SINGLE_NODES)
    return " ".join(f"v({n})" for n in nodes)


def powerup_lines(tag: str, max_step=POWERUP_MAX_STEP_S) -> str:
    """Control lines: a power-up transient from 0 V whose last point is compared with the
    operating point (see check_op)."""
    return RAMP_LINES + f"""\
tran 20n {POWERUP_S:g} 0 {max_step:g} uic
set fname = {tag}_pu.raw
write $fname {save_line()} v(vdd)
"""


def op_lines(tag: str) -> str:
    return f"""\
op
set fname = {tag}_op.raw
write $fname {save_line()} v(vdd)
"""


def at_code_body(code: int, tag: str, analysis: str, fine=False) -> str:
    """Deck body for one trim code at the run's point: the operating point, the analysis,
    then the power-up that check_op compares with."""
    optran = OPTRAN_FINE_LINE if fine else OPTRAN_LINE
    max_step = POWERUP_FINE_MAX_STEP_S if fine else POWERUP_MAX_STEP_S
    return SUPPLIES + f"""\
vsig sig 0 dc 0 ac 1
.control
set num_threads=1
alterparam code={code:d}
reset
{optran}{op_lines(tag)}{analysis.rstrip()}
{powerup_lines(tag, max_step)}.endc
"""


def run_at_code(env: RunEnv, header: str, code: int, tag: str, analysis: str, title: str,
                lpf=None):
    """Writes and runs <tag>.sp (at_code_body; lpf as for deck_text); a run that stopped on
    a time step is run again with fine steps, and a second stop raises."""
    deck = env.dir / f"{tag}.sp"
    for fine in (False, True):
        deck.write_text(deck_text(title + (", fine steps" if fine else ""), header,
                                  env.netlist, at_code_body(code, tag, analysis, fine), lpf))
        try:
            return run_shared(deck)
        except BenchError as err:
            if fine or "timestep too small" not in str(err).lower():
                raise
        print(f"note: {deck.name} stopped on a time step and is run again with fine steps",
              file=sys.stderr)


def fc_at_point(env: RunEnv, header: str, code: int, tag: str, out=("outp", "outn"),
                measure=None, setup=""):
    """Cutoff at one trim code at the run's point, in its own deck <tag>.sp under the given
    header; the operating point is checked against the power-up (check_op). Returns
    (fc_hz, the power-up's last point). out and measure as for search_code; setup holds
    control lines that run before the AC (a changed circuit writes its op again)."""
    measure = measure or fc_of
    run_at_code(env, header, code, tag, setup + "ac dec 40 20k 20Meg\n"
                f"write {tag}_ac.raw v({out[0]}) v({out[1]}) v(inp) v(inn)",
                f"{tag} at the run's point")
    end = check_op(env.dir, tag)
    r = read_raw(env.dir / f"{tag}_ac.raw")
    f, h = mac.response(r, *out, "inp", "inn")
    return measure(f, h), end


# ---- operating point checks
def node_cm(raw, idx):
    """Common modes and single nodes at sample idx of a raw file: {name: volts}."""
    out = {}
    for name, (p, n) in CM_PAIRS.items():
        out[name] = 0.5 * (float(raw.v(p)[idx].real) + float(raw.v(n)[idx].real))
    for n in SINGLE_NODES:
        out[n] = float(raw.v(n)[idx].real)
    return out


def check_op(folder: Path, tag: str):
    """DR10: the operating point's node voltages equal the end of a power-up transient.
    Returns the transient's end values {name: volts}."""
    op = node_cm(read_raw(folder / f"{tag}_op.raw"), 0)
    pu = node_cm(read_raw(folder / f"{tag}_pu.raw"), -1)
    bad = {k: (op[k], pu[k]) for k in op if abs(op[k] - pu[k]) > OP_TOL_V}
    if bad:
        detail = ", ".join(f"{k}: op {a:.4f} V, power-up {b:.4f} V" for k, (a, b) in bad.items())
        raise BenchError("operating point differs from the power-up transient: " + detail)
    return pu


def check_live(values, vdd, gain_db, what):
    """Raises BenchError unless an operating point without a power-up (the trim search)
    and its AC response are a running filter: vbp at least LIVE_VBP_V under vdd, every
    pair's CM within LIVE_CM_MV of vcmref and the gain at the lowest frequency within
    LIVE_GAIN_DB of 0 dB."""
    cms = cm_errors_mv(values)
    far = {k: v for k, v in cms.items() if abs(v) > LIVE_CM_MV}
    # The gain is checked too, because a transient op once wrote a running operating point
    # while the AC after it had no differential gain (doc/failures.md).
    if vdd - values["xdut.vbp"] < LIVE_VBP_V or far or abs(gain_db) > LIVE_GAIN_DB:
        detail = ", ".join(f"{k} {v:+.1f} mV" for k, v in cms.items())
        raise BenchError(f"{what}: not a running filter: gain {gain_db:.1f} dB, "
                         f"vbp {values['xdut.vbp']:.4f} V, CM against vcmref {detail}")


def cm_errors_mv(values):
    """Each node pair's CM against vcmref, in mV."""
    ref = values["vcmref"]
    return {k: 1e3 * (values[k] - ref) for k in CM_PAIRS}


# ---- noise and figures
NOISE_LINE = ("noise v(outp,outn) vsig dec 20 1k 1Meg\n"
              "print inoise_total onoise_total\n"
              "setplot noise1\n"
              "write nz_density.raw inoise_spectrum onoise_spectrum\n")


def input_noise_vrms(log):
    """ngspice's input-referred total of a run of NOISE_LINE, from its log."""
    m = re.findall(r"^inoise_total\s*=\s*([-+\d.eE]+)", log, re.M)
    if len(m) != 1:
        raise BenchError(f"inoise_total printed {len(m)} times in the noise log")
    return float(m[0])


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(fn, post=False):
    """Runs a bench body (a command bench gets the run's RunEnv; a deck's post gets the
    run's folder); a BenchError ends the run non-zero with its message."""
    try:
        if post:
            fn(Path(os.environ.get("SIGNOFF_DIR", ".")))
        else:
            fn(RunEnv())
    except BenchError as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
