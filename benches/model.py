# ---------------------------------------------------------------------------
# model.py  SystemVerilog model fitted in situ and run
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

import lpfbench as lb
from meas import step as mstep
from meas import thd as mthd

MODEL_DIR = lb.ROOT / "model"
MODEL_SOURCES = ("gm.sv", "biquad.sv", "lpf.sv", "lpf_tb.sv")

# ---- model run plan
# dt puts a whole number of steps in a period of the tone (0.947 ns)
TONE_HZ = 330e3
STEPS_PER_PERIOD = 3200
STEP_V = 1e-3
STEP_S = 30e-6
TONE_SETTLE_S = 6e-6
TONE_PERIODS = 10
RECORD_EVERY = 4
AMPS_VPP = np.geomspace(0.2, 2.0, 9)
THD_AT_DR_PCT = 1.0

# ---- cell probe
VID_SPAN_V = 0.2
VOD_SPAN_V = 0.1
SMALL_V = 0.03
PROBE_TOL_V = 2e-3

# ---- cell lag and node fits
LAG_F_HZ = (200e3, 2e6)
FIT_F_HZ = (20e3, 2e6)
# node A's response has detail that two nodes cannot hold; the section's
# output sets the cutoff, so node A only splits C1 from C2
NODE_A_WEIGHT = 0.1
AC_F_HZ = np.geomspace(20e3, 20e6, 121)

SECTIONS = {
    "bq1": {"in": ("inp", "inn"), "a": ("xdut.xbq1.ap", "xdut.xbq1.an"),
            "b": ("xdut.m1p", "xdut.m1n")},
    "bq2": {"in": ("xdut.m1p", "xdut.m1n"), "a": ("xdut.xbq2.ap", "xdut.xbq2.an"),
            "b": ("outp", "outn")},
}


# ---- transistors: the filter at the run's point
def filter_run(env, code):
    nodes = sorted({n for sec in SECTIONS.values() for pair in sec.values() for n in pair})
    analysis = ("ac dec 40 20k 20Meg\n"
                f"write flt_ac.raw {' '.join(f'v({n})' for n in nodes)}\n"
                f"{lb.NOISE_LINE}")
    log = lb.run_at_code(env, env.header, code, "flt", analysis, "model: filter at the point")
    end = lb.check_op(env.dir, "flt")
    return lb.read_raw(env.dir / "flt_ac.raw"), lb.input_noise_vrms(log), end


# ---- transistors: one gm cell on the filter's own vbp and vcmc
PROBE_BODY = """\
vsig sig 0 dc 0
vddg vddg 0 dc {vdd}
vid vid 0 dc 0 ac 1
vod vod 0 dc 0
* the sources return their currents through a copy of vcmref, not through its divider
ecopy vcw 0 vcmref 0 1
egp gip vcw vid 0 0.5
egn gin vcw vid 0 -0.5
ehp hop vcw vod 0 0.5
ehn hon vcw vod 0 -0.5
vgop gop hop 0
vgon gon hon 0
xg gip gin gop gon xdut.vbp xdut.vcmc vddg 0 gm
.control
set num_threads=1
alterparam code=%(code)d
reset
%(optran)sop
write probe_op.raw v(xdut.vbp) v(xdut.vcmc)
* each half from 0, where the sweep's first point solves as the op above did; the
* negative half sweeps vid up with the drive's halves swapped
dc vid 0 %(vid)g 0.01
write probe_inp.raw i(vgop) i(vgon) v(xdut.vbp) v(xdut.vcmc)
alter egp gain=-0.5
alter egn gain=0.5
dc vid 0 %(vid)g 0.01
write probe_inn.raw i(vgop) i(vgon) v(xdut.vbp) v(xdut.vcmc)
alter egp gain=0.5
alter egn gain=-0.5
dc vod -%(vod)g %(vod)g 0.005
write probe_out.raw i(vgop) i(vgon) v(xdut.vbp) v(xdut.vcmc)
ac dec 20 100k 10Meg
write probe_ac.raw i(vgop) i(vgon)
.endc
"""


def probe_cell(env, code, end):
    body = lb.SUPPLIES + PROBE_BODY % {"code": code, "optran": lb.OPTRAN_LINE,
                                       "vid": VID_SPAN_V, "vod": VOD_SPAN_V}
    deck = env.dir / "probe.sp"
    deck.write_text(lb.deck_text("model: one gm cell, DC sweeps", env.header, env.netlist, body))
    lb.run_ngspice(deck)
    sweeps = {}
    for name in ("op", "inp", "inn", "out"):
        r = lb.read_raw(env.dir / f"probe_{name}.raw")
        for node in ("xdut.vbp", "xdut.vcmc"):
            far = np.max(np.abs(r.v(node).real - end[node]))
            if far > PROBE_TOL_V:
                raise lb.BenchError(f"probe_{name}: {node} is {1e3 * far:.1f} mV from the "
                                    "filter's power-up")
        sweeps[name] = r
    vid_p, i_p = differential_current(sweeps["inp"])
    vid_n, i_n = differential_current(sweeps["inn"])
    vid = np.concatenate([-vid_n[:0:-1], vid_p])
    i_in = np.concatenate([i_n[:0:-1], i_p])
    vod, i_out = differential_current(sweeps["out"])
    gmb = slope_at_zero(vid, i_in)
    go = -slope_at_zero(vod, i_out)
    # cubic over the rows' swing: i - gmb v = -gmb c3 v^3
    c3 = -float(np.sum((i_in - gmb * vid) * vid ** 3) / np.sum(vid ** 6)) / gmb
    tau = lag_of(lb.read_raw(env.dir / "probe_ac.raw"))
    if not (gmb > 0 and math.isfinite(go) and math.isfinite(c3) and tau >= 0):
        raise lb.BenchError(f"cell probe gave gmb {gmb:.4g} S, go {go:.4g} S, c3 {c3:.4g}, "
                            f"tau {tau:.4g} s")
    return {"gmb": gmb, "go": go, "c3": c3, "tau": tau}


def lag_of(raw):
    """The transconductance's excess phase as a first-order lag: phase = -atan(w tau)."""
    f = raw.x.real
    band = (f >= LAG_F_HZ[0]) & (f <= LAG_F_HZ[1])
    gm = (raw.v("i(vgop)") - raw.v("i(vgon)"))[band]
    w = 2 * np.pi * f[band]
    return float(np.sum(-np.tan(np.angle(gm)) * w) / np.sum(w * w))


def differential_current(raw):
    x = np.asarray(raw.x.real, dtype=float)
    return x, (raw.v("i(vgop)") - raw.v("i(vgon)")).real


def slope_at_zero(x, y):
    near = np.abs(x) <= SMALL_V + 1e-12
    return float(np.polyfit(x[near], y[near], 3)[-2])


# ---- node admittances in situ
def pair(raw, nodes):
    return raw.v(nodes[0]) - raw.v(nodes[1])


def section_response(cell, node, s):
    """(vA, vB) over the section's input: the model's own equations in s."""
    g = cell["gmb"] / (1 + s * cell["tau"])
    ya = node["c1"] * s + node["ga"] + g + 3 * cell["go"]
    yb = node["c2"] * s + node["gb"] + cell["go"]
    d = ya * yb + g * g
    return g * yb / d, g * g / d


def admittance_guess(f, vin, va, vb, cell):
    """A start for the fit: node A: gA + jw C1 = gmb (vin - vB) / vA - gmb - 3 go,
    node B: gB + jw C2 = gmb vA / vB - go, near the cutoff."""
    gmb, go = cell["gmb"], cell["go"]
    k = np.argmin(np.abs(f - 1e6))
    w = 2 * np.pi * f[k]
    ya = (gmb * (vin[k] - vb[k])) / va[k] - gmb - 3 * go
    yb = gmb * va[k] / vb[k] - go
    return {"c1": ya.imag / w, "ga": ya.real, "c2": yb.imag / w, "gb": yb.real}


def fit_nodes(raw, cell):
    """Each section's node totals (C1, gA, C2, gB), fitted so that the model's section
    gives the transistors' vA and vB over the section's input (log error)."""
    f = raw.x.real
    band = (f >= FIT_F_HZ[0]) & (f <= FIT_F_HZ[1])
    s = 2j * np.pi * f[band]
    gmb = cell["gmb"]
    out = {}
    for name, sec in SECTIONS.items():
        vin, va, vb = (pair(raw, sec[k]) for k in ("in", "a", "b"))
        ha, hb = (va / vin)[band], (vb / vin)[band]
        start = admittance_guess(f, vin, va, vb, cell)
        scale = {"c1": 1e-12, "c2": 1e-12, "ga": gmb, "gb": gmb}
        keys = list(scale)

        def node_of(x):
            return {k: v * scale[k] for k, v in zip(keys, x)}

        def residual(x):
            ma, mb = section_response(cell, node_of(x), s)
            e = np.concatenate([NODE_A_WEIGHT * np.log(ma / ha), np.log(mb / hb)])
            return np.concatenate([e.real, e.imag])

        sol = least_squares(residual, [start[k] / scale[k] for k in keys])
        node = node_of(sol.x)
        if not (sol.success and node["c1"] > 0 and node["c2"] > 0):
            raise lb.BenchError(f"{name}: the node fit failed ({sol.message}): {node}")
        for k, v in node.items():
            out[f"{name}_{k}"] = v
        lb.figure(f"{name}_fit_rms_db", 20 / math.log(10) * math.sqrt(np.mean(
            np.abs(np.log(section_response(cell, node, s)[1] / hb)) ** 2)))
    return out


# ---- the model
UNITS = {"c1": "f", "c2": "f", "ga": "s", "gb": "s"}


def model_params(dt, cell, nodes):
    """The circuit's lines of the parameter file."""
    lines = [f"dt_s {dt:.12e}", f"gmb_s {cell['gmb']:.12e}", f"go_s {cell['go']:.12e}",
             f"c3_per_v2 {cell['c3']:.12e}", f"tau_s {cell['tau']:.12e}"]
    lines += [f"{k}_{UNITS[k.split('_')[1]]} {v:.12e}" for k, v in sorted(nodes.items())]
    if not all(math.isfinite(float(ln.split()[1])) for ln in lines):
        raise lb.BenchError("a model parameter is not finite: " + "; ".join(lines))
    return "\n".join(lines) + "\n"


def plan_lines(tones, step_v=STEP_V, step_s=STEP_S):
    """The run plan: a step, then tones (f_hz, amp_vpk, settle_s, periods) from rest."""
    lines = [f"step_v {step_v:g}", f"step_s {step_s:g}", f"record_every {RECORD_EVERY:d}",
             f"tone_count {len(tones):d}"]
    lines += [f"tone {f:.9e} {a:.9e} {t:.9e} {n:d}" for f, a, t, n in tones]
    return "\n".join(lines + ["end"]) + "\n"


def run_model(folder, params):
    """Compiles and runs the model in folder on the parameter text; returns the step
    record and {tone index: record} as arrays of (t, vout)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise lb.BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = Path(folder).resolve()
    (folder / "model.params").write_text(params)
    (folder / "model.log").write_text("")
    vvp = folder / "lpf_tb.vvp"
    for cmd in (["iverilog", "-g2012", "-o", str(vvp)] + [str(MODEL_DIR / s) for s in MODEL_SOURCES],
                ["vvp", "-n", str(vvp), "+params=model.params", "+out=model.out"]):
        proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, timeout=1800)
        with open(folder / "model.log", "a") as log:
            log.write(proc.stdout + proc.stderr)
        if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
            raise lb.BenchError(f"{cmd[0]} failed (exit {proc.returncode}): "
                                + (proc.stdout + proc.stderr).strip()[-400:])
    return read_model_out(folder / "model.out", params.count("\ntone "))


def read_model_out(path, n_tones):
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != "done":
        raise lb.BenchError(f"{path.name} is cut short (no closing 'done')")
    step, tones = [], {k: [] for k in range(n_tones)}
    for ln in lines[:-1]:
        p = ln.split()
        if p[0] == "step" and len(p) == 3:
            step.append((float(p[1]), float(p[2])))
        elif p[0] == "tone" and len(p) == 4 and int(p[1]) in tones:
            tones[int(p[1])].append((float(p[2]), float(p[3])))
        else:
            raise lb.BenchError(f"{path.name}: unparsed line {ln!r}")
    if not step or any(not v for v in tones.values()):
        raise lb.BenchError(f"{path.name}: a record is empty")
    return np.array(step), {k: np.array(v) for k, v in tones.items()}


def amplitude_at(amps, thds, limit):
    """The amplitude where THD first reaches limit, interpolated in log-log."""
    la, lt = np.log(amps), np.log(thds)
    above = np.nonzero(thds >= limit)[0]
    if above.size == 0 or above[0] == 0:
        raise lb.BenchError(f"THD does not cross {limit}% inside the sweep: "
                            + ", ".join(f"{a:.3g} Vpp {t:.3g}%" for a, t in zip(amps, thds)))
    k = above[0]
    x = la[k - 1] + (math.log(limit) - lt[k - 1]) / (lt[k] - lt[k - 1]) * (la[k] - la[k - 1])
    return math.exp(x)


def bench(env):
    code, _ = lb.trim_code(env)
    raw, vn_rms, end = filter_run(env, code)
    f, h = lb.mac.response(raw, "outp", "outn", "inp", "inn")
    fc_tran = lb.fc_of(f, h)
    cell = probe_cell(env, code, end)
    nodes = fit_nodes(raw, cell)

    dt = 1.0 / (TONE_HZ * STEPS_PER_PERIOD)
    plan = [(TONE_HZ, a / 2, TONE_SETTLE_S, TONE_PERIODS) for a in AMPS_VPP]
    step, tones = run_model(env.dir, model_params(dt, cell, nodes) + plan_lines(plan))
    try:
        hm = mstep.response(step[:, 0], step[:, 1], STEP_V, AC_F_HZ)
        fc_model = lb.mac.cutoff_hz(AC_F_HZ, hm)
        thds = np.array([mthd.thd_pct(tones[k][:, 0], tones[k][:, 1], TONE_HZ,
                                      tones[k][0, 0], TONE_PERIODS)
                         for k in range(len(AMPS_VPP))])
    except lb.MeasError as err:
        raise lb.BenchError(f"model record: {err}") from err
    amp_dr = amplitude_at(AMPS_VPP, thds, THD_AT_DR_PCT)

    # records for the datasheet's plots
    tran_db = 20 * np.log10(np.abs(np.interp(AC_F_HZ, f, np.abs(h))))
    np.savetxt(env.dir / "model_ac.csv", np.column_stack([AC_F_HZ, 20 * np.log10(np.abs(hm)),
               tran_db]), delimiter=",", header="f_hz,model_db,tran_db", comments="", fmt="%.6g")
    np.savetxt(env.dir / "model_thd.csv", np.column_stack([AMPS_VPP, thds]), delimiter=",",
               header="amp_vpp,thd_pct", comments="", fmt="%.6g")

    err = 100.0 * (fc_model / fc_tran - 1.0)
    gmb = cell["gmb"]
    lb.figure("code", code)
    lb.figure("gmb_us", gmb * 1e6)
    lb.figure("go_gmb", cell["go"] / gmb)
    lb.figure("c3_per_v2", cell["c3"])
    lb.figure("tau_ns", cell["tau"] * 1e9)
    for k, v in sorted(nodes.items()):
        lb.figure(k + ("_pf" if UNITS[k.split("_")[1]] == "f" else "_gmb"),
                  v * (1e12 if UNITS[k.split("_")[1]] == "f" else 1.0 / gmb))
    lb.figure("fc_tran_mhz", fc_tran / 1e6)
    lb.figure("fc_model_mhz", fc_model / 1e6)
    lb.figure("err_signed_pct", err)
    lb.figure("err_pct", abs(err))
    lb.figure("thd_0p4vpp_pct", float(np.exp(np.interp(math.log(0.4), np.log(AMPS_VPP),
                                                         np.log(thds)))))
    lb.figure("amp_1pct_vpp", amp_dr)
    lb.figure("vin_uvrms", vn_rms * 1e6)
    lb.figure("dr_db", 20 * math.log10(amp_dr / (2 * math.sqrt(2)) / vn_rms))


if __name__ == "__main__":
    lb.main(bench)
