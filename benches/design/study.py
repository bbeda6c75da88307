# ---------------------------------------------------------------------------
# study.py  one cell and one CM ring, three load topologies
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lpfbench as lb  # noqa: E402

HERE = Path(__file__).resolve().parent
GMB_S = 12.6e-6
# gmb of each trim code against code 4 (the bias's tap string)
GMB_RATIO = (0.826, 0.863, 0.905, 0.950, 1.0, 1.055, 1.115, 1.181)
# each corner's trimmed code in the whole run of the second cut (doc/results)
POINTS = {
    "tt": [("tt", 0.60, 27.0, 4)],
    "slow": [("slow", 0.57, 0.0, 6), ("slow_70c", 0.57, 70.0, 6), ("slow_code7", 0.57, 0.0, 7)],
    "fast": [("fast", 0.66, 70.0, 3), ("fast_low", 0.57, 70.0, 3)],
}
SWING_V = 0.1
TONE_HZ = 330e3
PERIODS = 8

# ---- candidates: cell file (None: the netlist's gm) and current-path devices
CANDIDATES = {
    "present": (None, ("xm1", "xm2", "xm3a", "xm4a", "xm3b", "xm4b")),
    "shift": (HERE / "study" / "gm_shift.spice", ("xm1", "xm2", "xm3", "xm4", "xmi")),
    "split": (HERE / "study" / "gm_split.spice", ("xm1", "xm2", "xm3", "xm4", "xc1", "xc2")),
}


def netlist_gm(netlist: Path) -> str:
    m = re.search(r"^\.subckt\s+gm\s.*?^\.ends\b[^\n]*", netlist.read_text(), re.M | re.S | re.I)
    if not m:
        raise lb.BenchError(f"no subcircuit gm in {netlist}")
    return m.group(0) + "\n"


def cell_text(env, cand):
    path, _ = CANDIDATES[cand]
    return netlist_gm(env.netlist) if path is None else path.read_text()


def model_of(dev):
    return "nsg13_lv_pmos" if dev in ("xm1", "xm2", "xc1", "xc2") else "nsg13_lv_nmos"


def run(folder: Path, name: str, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return lb.run_ngspice(deck)


def values(log: str):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


# ---- one cell: vbp and master searches, loss, G_cm, sense ratio, swing, noise
CELL_BODY = """\
vdd vdd 0 {{vdd}}
vref vcmref 0 {{vdd/2}}
vbp vbp 0 0.2
vwa wa vcmref 0.005
vwb wb vcmref -0.005
xra da vbp vdd wa sg13_lv_pmos w=20u l=5u ng=4
xrb db vbp vdd wb sg13_lv_pmos w=20u l=5u ng=4
vda da 0 {{vdd/2}}
vdb db 0 {{vdd/2}}
vc vcmc 0 0.3
* ideal master: a copy with free outputs, vcmc searched
xm vcmref vcmref mop mon vbp vcmc vdd 0 gm
* xb: free outputs, own supply
vddb vddb 0 {{vdd}}
xb vcmref vcmref bop bon vbp vcmc vddb 0 gm
ibp 0 bop dc 0 ac 1
ibn 0 bon dc 0 ac 1
* xa: inputs and outputs driven, +/-{swing} V a side at {tone} Hz
vsig sig 0 dc 0 ac 1 sin(0 1 {tone})
eip aip vcmref sig 0 {swing}
ein ain vcmref sig 0 -{swing}
eop aop0 vcmref sig 0 {swing}
eon aon0 vcmref sig 0 -{swing}
vaop aop0 aop 0
vaon aon0 aon 0
xa aip ain aop aon vbp vcmc vdd 0 gm
hp np 0 vaop 1
hn nn 0 vaon 1
.control
set num_threads=1
dc vbp 0 0.55 0.001
let gg = (i(vdb)-i(vda))/0.01
meas dc vbp_v when gg={gmb}
set vbps = $&vbp_v
alter vbp dc=$vbps
dc vc 0 {vdd} 0.001
let cm = (v(mop)+v(mon))/2 - v(vcmref)
meas dc vcmc_v when cm=0
set vcs = $&vcmc_v
alter vc dc=$vcs
op
echo vbp_v = $vbps
echo vcmc_v = $vcs
let icell = -i(vddb)
print icell
ac lin 3 1 1Meg
let gcm = real(1/v(bop))[0]
let sense_hf = real(v(xb.sn)/v(bop))[2]
print gcm sense_hf
alter ibn ac=-1
ac lin 3 1 100k
let go = real(1/v(bop))[0]
let cout = imag(1/v(bop))[2]/(2*pi*100e3)
print go cout
noise v(np,nn) vsig dec 10 1k 1Meg
print inoise_total
save {saves}
tran {step} {stop} 0 {step}
wrdata swing.txt {saves}
.endc
"""


def cell_deck(env, cand, vdd, temp, code):
    _, devices = CANDIDATES[cand]
    saves = ["i(vaop)", "i(vaon)"]
    for dev in devices:
        for side in ("vds", "vdss"):
            saves.append(f"@n.xa.{dev}.{model_of(dev)}[{side}]")
    step = 1.0 / TONE_HZ / 400
    body = CELL_BODY.format(vdd=f"{vdd:g}", swing=SWING_V, tone=TONE_HZ, gmb=GMB_S * GMB_RATIO[code],
                            step=f"{step:.4g}", stop=f"{PERIODS / TONE_HZ:.4g}",
                            saves=" ".join(saves))
    return (f"* study cell {cand}\n{lb.header_at(env.header, vdd, temp)}\n"
            f"{cell_text(env, cand)}\n{body}\n.end\n")


def swing_figures(path: Path, devices):
    data = np.loadtxt(path)
    t = data[:, 0]
    cols = data[:, 1::2]
    keep = t >= (PERIODS - 3) / TONE_HZ
    t, cols = t[keep], cols[keep]
    idiff = cols[:, 0] - cols[:, 1]
    grid = np.linspace(t[0], t[-1], 3 * 256, endpoint=False)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, idiff)))
    hd3 = spectrum[9] / spectrum[3]
    vds_min, room = {}, {}
    for k, dev in enumerate(devices):
        vds, vdss = np.abs(cols[:, 2 + 2 * k]), np.abs(cols[:, 3 + 2 * k])
        vds_min[dev] = float(np.min(vds))
        room[dev] = float(np.min(vds - vdss))
    return hd3, vds_min, room


# ---- one ring: biquad2 with the cell, CM current step into node B
RING_BODY = """\
vdd vdd 0 {{vdd}}
vref vcmref 0 {{vdd/2}}
vbp vbp 0 {vbp}
vc vcmc 0 {vcmc}
xq vcmref vcmref outp outn vbp vcmc vdd 0 biquad2
clp outp 0 0.25p
cln outn 0 0.25p
istp 0 outp pulse(0 {istep} 20u 10n 10n 1 2)
istn 0 outn pulse(0 {istep} 20u 10n 10n 1 2)
.control
set num_threads=1
tran 20n 120u 0 20n
let cmb = (v(outp)+v(outn))/2
let cma = (v(xq.ap)+v(xq.an))/2
wrdata ring.txt cmb cma
.endc
"""
RING_STEP_A = 0.2e-6


def ring_deck(env, cand, vdd, temp, vbp, vcmc):
    body = RING_BODY.format(vbp=f"{vbp:.6g}", vcmc=f"{vcmc:.6g}", istep=f"{RING_STEP_A:g}")
    biquad2 = (lb.ROOT / "cells" / "biquad2.spice").read_text()
    return (f"* study ring {cand}\n{lb.header_at(env.header, vdd, temp)}\n"
            f"{cell_text(env, cand)}\n{biquad2}\n{body}\n.end\n")


def ring_figures(path: Path):
    data = np.loadtxt(path)
    t, cmb = data[:, 0], data[:, 1]
    before = cmb[t < 19e-6][-1]
    final = float(np.mean(cmb[t > 110e-6]))
    after = t >= 20e-6
    tt = t[after] - 20e-6
    step = final - before
    if abs(step) < 1e-6:
        raise lb.BenchError("the CM step moved node B by under 1 uV")
    dev = (cmb[after] - before) / step - 1.0
    peak = float(np.max(dev) + 1.0)
    # damping from the half-period decrement of the first peak and the first undershoot;
    # without an undershoot the step has a tail (the sense's DC over its HF share), no ring
    first = int(np.argmax(dev))
    under = float(np.min(dev[first:]))
    if dev[first] > 0.02 and under < -0.02:
        delta = float(np.log(dev[first] / -under))
        zeta = delta / np.sqrt(np.pi ** 2 + delta ** 2)
    else:
        zeta = 1.0
    # phase margin of a second-order loop with that damping
    pm = float(np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))))
    outside = np.nonzero(np.abs(dev) > 0.05)[0]
    t_settle = float(tt[outside[-1]]) if len(outside) else 0.0
    return float(zeta), pm, peak, t_settle


def bench(env):
    if env.corner not in POINTS:
        raise lb.BenchError(f"no study points for corner {env.corner}")
    for cand, (_, devices) in CANDIDATES.items():
        for name, vdd, temp, code in POINTS[env.corner]:
            tag = f"{cand}_{name}"
            folder = env.dir / tag
            v = values(run(folder, "cell", cell_deck(env, cand, vdd, temp, code)))
            gmb = GMB_S * GMB_RATIO[code]
            need = ("vbp_v", "vcmc_v", "icell", "gcm", "sense_hf", "go", "cout", "inoise_total")
            missing = [k for k in need if k not in v]
            if missing:
                raise lb.BenchError(f"{tag}: no {', '.join(missing)} in the cell run")
            hd3, vds_min, room = swing_figures(folder / "swing.txt", devices)
            run(folder, "ring", ring_deck(env, cand, vdd, temp, v["vbp_v"], v["vcmc_v"]))
            zeta, pm, peak, t_settle = ring_figures(folder / "ring.txt")
            lb.figure(f"{tag}_code", code)
            lb.figure(f"{tag}_vbp_mv", 1e3 * v["vbp_v"])
            lb.figure(f"{tag}_vcmc_mv", 1e3 * v["vcmc_v"])
            lb.figure(f"{tag}_vcmc_room_mv", 1e3 * min(v["vcmc_v"], vdd - v["vcmc_v"]))
            lb.figure(f"{tag}_icell_ua", 1e6 * v["icell"])
            lb.figure(f"{tag}_go_gmb", v["go"] / gmb)
            lb.figure(f"{tag}_gcm_gmb", v["gcm"] / gmb)
            lb.figure(f"{tag}_csense_cff", 1.0 / v["sense_hf"] - 1.0)
            lb.figure(f"{tag}_cout_ff", 1e15 * v["cout"])
            lb.figure(f"{tag}_noise_uv", 1e6 * v["inoise_total"])
            lb.figure(f"{tag}_hd3_pct", 100.0 * hd3)
            low = min(vds_min, key=vds_min.get)
            worst = min(room, key=room.get)
            lb.figure(f"{tag}_vds_min_mv", 1e3 * vds_min[low])
            lb.figure(f"{tag}_room_mv", 1e3 * room[worst])
            print(f"{tag}: lowest Vds on {low}, lowest Vds - Vdsat on {worst}")
            lb.figure(f"{tag}_ring_peak", peak)
            lb.figure(f"{tag}_ring_zeta", zeta)
            lb.figure(f"{tag}_ring_pm_deg", pm)
            lb.figure(f"{tag}_ring_settle_us", 1e6 * t_settle)


if __name__ == "__main__":
    lb.main(bench)
