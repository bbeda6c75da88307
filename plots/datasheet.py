# ---------------------------------------------------------------------------
# datasheet.py  the datasheet's plots from sign-off and design runs
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
for _folder in (ROOT, ROOT / "benches", ROOT / "benches" / "design"):
    if str(_folder) not in sys.path:
        sys.path.insert(0, str(_folder))

import load  # noqa: E402
import lpfbench as lb  # noqa: E402
import thd  # noqa: E402
from meas import MeasError, read  # noqa: E402
from meas import ac as mac  # noqa: E402

LIMITS = ROOT / "signoff" / "lpf.limits.toml"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
FIXTURE = ROOT / "benches" / "fixture.inc"

SIZE_IN = (8.0, 5.0)
DPI = 100


class Missing(Exception):
    """An input file or folder that a plot needs is not there."""


class BadInput(Exception):
    """An input that is there but cannot be read as expected."""


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

def locked():
    """{corner: (vdd, temp)} of the locked corners, and the THD row's limit in %."""
    with open(LIMITS, "rb") as fh:
        limits = tomllib.load(fh)
    corners = {c["name"]: (float(c["vdd"]), float(c["temp"])) for c in limits.get("corner", [])}
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise BadInput(f"{LIMITS}: no corner {', '.join(missing)}")
    thd_rows = [r for r in limits.get("spec", []) if r.get("name") == "thd" and "max" in r]
    if len(thd_rows) != 1:
        raise BadInput(f"{LIMITS}: no row thd with a max")
    return corners, float(thd_rows[0]["max"])


def fixture_load_pf():
    """The output load a side that every bench's fixture holds."""
    found = re.findall(r"^\.param\s+cload\s*=\s*([\d.]+)p\s*$", FIXTURE.read_text(), re.M | re.I)
    if len(found) != 1:
        raise BadInput(f"{FIXTURE}: {len(found)} '.param cload=...p' lines, expected one")
    return float(found[0])


def header_point(folder):
    """(vdd, temp) from the run's header.spice."""
    path = folder / "header.spice"
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    text = path.read_text()
    temps = re.findall(r"^\.temp\s+([-+\d.eE]+)\s*$", text, re.M | re.I)
    vdds = re.findall(r"^\.param\s+vdd\s*=\s*([-+\d.eE]+)\s*$", text, re.M | re.I)
    if len(temps) != 1 or len(vdds) != 1:
        raise BadInput(f"{path}: {len(temps)} .temp and {len(vdds)} vdd lines, expected one each")
    return float(vdds[0]), float(temps[0])


def point_folder(spec, bench, corner, point):
    """The run folder of a bench at the corner's own supply and temperature: <corner> for a
    bench run at the corner alone, else <corner>_temp_<T>_vdd_<V> of a run at several points.
    The header of the folder found must agree."""
    base = spec / bench
    if not base.is_dir():
        raise Missing(f"{base}: no such folder")
    vdd, temp = point

    # a row at the corner alone and a row over points can both run the corner's own point
    if (base / corner).is_dir():
        found = [base / corner]
    else:
        found = []
        for folder in sorted(base.glob(f"{corner}_*")):
            pairs = dict(re.findall(r"_([a-z]+)_([-+\d.eE]+)", folder.name[len(corner):]))
            if set(pairs) == {"vdd", "temp"} and math.isclose(float(pairs["vdd"]), vdd) \
                    and math.isclose(float(pairs["temp"]), temp):
                found.append(folder)
    if not found:
        raise Missing(f"{base}: no run folder of corner {corner} at {vdd:g} V, {temp:g} C")
    if len(found) > 1:
        raise BadInput(f"{base}: several run folders of corner {corner} at {vdd:g} V, {temp:g} C: "
                       + ", ".join(f.name for f in found))
    got = header_point(found[0])
    if not (math.isclose(got[0], vdd) and math.isclose(got[1], temp)):
        raise BadInput(f"{found[0]}: header runs at {got[0]:g} V, {got[1]:g} C, "
                       f"not {vdd:g} V, {temp:g} C")
    return found[0]


def printed_figures(folder):
    """The figures that a command bench printed ("name = value") in its command.log."""
    path = folder / "command.log"
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.M):
        if name in figures:
            raise BadInput(f"{path}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BadInput(f"{path}: {name} = {value!r} is not a number") from None
    return figures


def figure_of(figures, name, folder):
    if name not in figures:
        raise BadInput(f"{folder / 'command.log'}: no figure {name}")
    return figures[name]


def netlist_words(folder):
    """How biquad1 was simulated in a run, from the cells that the run listed."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    text = path.read_text()
    if re.search(r"^\* biquad1, extracted", text, re.M):
        return "extracted biquad1, other cells on the schematic"
    if re.search(r"^\.subckt biquad1\b", text, re.M | re.I):
        return "all cells on the schematic"
    raise BadInput(f"{path}: no biquad1")


def read_csv(path, columns):
    """{column: array} of a CSV file with the given columns."""
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise BadInput(f"{path}: no rows")
    absent = [c for c in columns if c not in rows[0]]
    if absent:
        raise BadInput(f"{path}: no column {', '.join(absent)} (has {', '.join(rows[0])})")
    out = {}
    for c in columns:
        try:
            out[c] = np.array([float(r[c]) for r in rows])
        except (TypeError, ValueError):
            raise BadInput(f"{path}: column {c} holds a value that is not a number") from None
        if not np.all(np.isfinite(out[c])):
            raise BadInput(f"{path}: column {c} holds non-finite values")
    return out


def design_figures(path, bench, corner):
    """The figures of one 'signoff sim' line (BENCH CORNER: name=value, ...) and how biquad1
    was simulated, from the line that lists the cells on the schematic."""
    if not path.is_file():
        raise Missing(f"{path}: no such file")
    text = path.read_text()
    listed = re.findall(r"^Not a sign-off\. Schematics? of ([\w, ]+);", text, re.M)
    if len(listed) != 1:
        raise BadInput(f"{path}: no line that lists the cells on the schematic")
    on_schematic = {c.strip() for c in listed[0].split(",")}
    words = ("all cells on the schematic" if "biquad1" in on_schematic
             else "extracted biquad1, other cells on the schematic")
    lines = [ln for ln in text.splitlines() if ln.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise BadInput(f"{path}: {len(lines)} result lines of {bench} at {corner}, expected one")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        name, sep, value = item.strip().partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise BadInput(f"{path}: unparsed figure {item.strip()!r}") from None
        if not sep:
            raise BadInput(f"{path}: unparsed figure {item.strip()!r}")
    return figures, words


# ---------------------------------------------------------------------------
# figure frame
# ---------------------------------------------------------------------------

def new_axes(title, xlabel, ylabel):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.set_title(title, fontsize=11)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, which="major", alpha=0.5)
    ax.grid(True, which="minor", alpha=0.15)
    return fig, ax


def minor_label(value, _):
    """Plain numbers at 2, 3 and 5 times a decade, none between."""
    mantissa = round(value / 10 ** math.floor(math.log10(value)))
    return f"{value:g}" if mantissa in (2, 3, 5) else ""


def save(fig, out, name, source):
    path = out / name
    fig.text(0.99, 0.01, f"data: {source}, plot: plots/datasheet.py", ha="right", va="bottom",
             fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Description": f"generated by plots/datasheet.py from {source}"})
    plt.close(fig)
    return path


def one_netlist(what, curves, idx):
    """The netlist words that every corner's curve shares (item idx of each)."""
    words = {c[idx] for c in curves.values()}
    if len(words) != 1:
        raise BadInput(f"{what}: the corners ran on different netlists: {words}")
    return words.pop()


class Plots:
    def __init__(self, args):
        self.spec = Path(args.spec)
        self.design = Path(args.design)
        self.out = Path(args.out)
        self.skip_missing = args.skip_missing
        self.points, self.thd_max_pct = locked()

    def corners_with(self, what, fetch):
        """{corner: fetch(corner)}; a corner without its inputs is left out (and said) only
        with --skip-missing, and a plot left with no corner is Missing."""
        got = {}
        for corner in CORNERS:
            try:
                got[corner] = fetch(corner)
            except Missing as err:
                if not self.skip_missing:
                    raise
                print(f"{what}: corner {corner} left out: {err}")
        if not got:
            raise Missing("no corner has its inputs")
        return got

    # -----------------------------------------------------------------------
    # AC gain at each corner's own point
    # -----------------------------------------------------------------------

    def ac_corners(self):
        def fetch(corner):
            folder = point_folder(self.spec, "cutoff", corner, self.points[corner])
            code = figure_of(printed_figures(folder), "code", folder)
            if code not in lb.CODES:
                raise BadInput(f"{folder / 'command.log'}: code = {code:g} is not a trim code")
            raw = read(folder / f"pt_{int(code)}_ac.raw")
            f, h = mac.response(raw, "outp", "outn", "inp", "inn")
            return int(code), f, h, netlist_words(folder)

        curves = self.corners_with("ac_corners.png", fetch)
        words = one_netlist("ac_corners.png", curves, 3)
        fig, ax = new_axes(f"AC gain at each corner after trim ({words})",
                           "Frequency (Hz)", "Gain (dB)")
        for corner, (code, f, h, _) in curves.items():
            vdd, temp = self.points[corner]
            sel = (f >= 20e3) & (f <= 20e6)
            fc = mac.cutoff_hz(f, h)
            ax.semilogx(f[sel], 20 * np.log10(np.abs(h[sel])), color=COLOURS[corner],
                        label=f"{corner}, {vdd:g} V, {temp:g} C, code {code}: "
                              f"fc {fc / 1e6:.3f} MHz")
            model = self.spec / "model" / corner / "model_ac.csv"
            try:
                m = read_csv(model, ("f_hz", "model_db"))
            except Missing:
                print(f"ac_corners.png: {model} is not there, {corner} is plotted without the model")
                continue
            msel = (m["f_hz"] >= 20e3) & (m["f_hz"] <= 20e6)
            ax.semilogx(m["f_hz"][msel], m["model_db"][msel], "--", color=COLOURS[corner],
                        label=f"{corner}, model")
        ax.set_xlim(20e3, 20e6)
        ax.set_ylim(-80, 5)
        ax.legend(fontsize=8, loc="lower left")
        return save(fig, self.out, "ac_corners.png", self.spec)

    # -----------------------------------------------------------------------
    # cutoff against trim code
    # -----------------------------------------------------------------------

    def trim_codes(self):
        def fetch(corner):
            folder = point_folder(self.spec, "cutoff", corner, self.points[corner])
            figures = printed_figures(folder)
            fcs = [figure_of(figures, f"fc_trim{k}_mhz", folder) for k in lb.CODES]
            return fcs, int(figure_of(figures, "code", folder)), netlist_words(folder)

        curves = self.corners_with("trim_codes.png", fetch)
        words = one_netlist("trim_codes.png", curves, 2)
        fig, ax = new_axes(f"Cutoff against trim code, nominal circuit at {lb.TRIM_VDD:g} V, "
                           f"{lb.TRIM_TEMP:g} C\n({words})", "Trim code", "Cutoff (MHz)")
        for corner, (fcs, code, _) in curves.items():
            ax.plot(list(lb.CODES), fcs, "o-", color=COLOURS[corner],
                    label=f"{corner}, trimmed to code {code}")
            ax.plot([code], [fcs[code]], "s", color=COLOURS[corner], markersize=11,
                    markerfacecolor="none")
        ax.axhline(lb.FC_TARGET_HZ / 1e6, color="0.3", linestyle=":",
                   label=f"{lb.FC_TARGET_HZ / 1e6:g} MHz")
        ax.set_xticks(list(lb.CODES))
        ax.legend(fontsize=8)
        return save(fig, self.out, "trim_codes.png", self.spec)

    # -----------------------------------------------------------------------
    # THD against amplitude (model)
    # -----------------------------------------------------------------------

    def thd_amplitude(self):
        def fetch(corner):
            data = read_csv(self.spec / "model" / corner / "model_thd.csv", ("amp_vpp", "thd_pct"))
            if np.any(data["amp_vpp"] <= 0) or np.any(data["thd_pct"] <= 0):
                raise BadInput(f"{self.spec / 'model' / corner / 'model_thd.csv'}: "
                               "amplitudes and THD must be positive on log axes")
            return data

        curves = self.corners_with("thd_amplitude.png", fetch)
        fig, ax = new_axes("THD against differential input amplitude (model)",
                           "Input amplitude (Vpp differential)", "THD (%)")
        for corner, data in curves.items():
            order = np.argsort(data["amp_vpp"])
            ax.loglog(data["amp_vpp"][order], data["thd_pct"][order], "o-", color=COLOURS[corner],
                      label=corner)
        ax.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}"))
        ax.xaxis.set_minor_formatter(matplotlib.ticker.FuncFormatter(minor_label))
        ax.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}"))
        ax.axhline(self.thd_max_pct, color="tab:red", linestyle="--", label=f"{self.thd_max_pct:g}%")
        ax.axvline(2 * thd.AMP_PK, color="0.3", linestyle=":", label=f"{2 * thd.AMP_PK:g} Vpp, row thd")
        ax.legend(fontsize=8)
        return save(fig, self.out, "thd_amplitude.png", self.spec)

    # -----------------------------------------------------------------------
    # input-referred noise density at tt
    # -----------------------------------------------------------------------

    def noise_density(self):
        corner = "tt"
        folder = point_folder(self.spec, "noise", corner, self.points[corner])
        raw = read(folder / "nz_density.raw")
        if not raw.plotname.lower().startswith("noise spectral density"):
            raise BadInput(f"{raw.path}: plot {raw.plotname!r} is not a noise spectrum")
        f = raw.x
        density = raw.v("inoise_spectrum")
        if np.any(density <= 0):
            raise BadInput(f"{raw.path}: inoise_spectrum is not positive everywhere")
        figures = printed_figures(folder)
        total = figure_of(figures, "vin_uvrms", folder)
        code = int(figure_of(figures, "code", folder))
        vdd, temp = self.points[corner]

        fig, ax = new_axes(f"Input-referred noise density at tt, {vdd:g} V, {temp:g} C, code {code}\n"
                           f"(.noise estimate, {netlist_words(folder)})", "Frequency (Hz)",
                           "Noise density (nV/sqrt(Hz))")
        sel = (f >= 1e3) & (f <= 1e6)
        ax.semilogx(f[sel], 1e9 * density[sel], color=COLOURS[corner],
                    label=f"input-referred, {total:.0f} uV rms over 1 kHz - 1 MHz")
        ax.set_xlim(1e3, 1e6)
        ax.set_ylim(bottom=0)
        ax.legend(fontsize=8)
        return save(fig, self.out, "noise_density.png", self.spec)

    # -----------------------------------------------------------------------
    # cutoff against output load
    # -----------------------------------------------------------------------

    def cutoff_load(self):
        names = {pf: f"fc_load_{load.name_of(pf)}_mhz" for pf in load.LOADS_PF}

        def fetch(corner):
            path = self.design / f"design_load.{corner}.txt"
            figures, words = design_figures(path, "design_load", corner)
            absent = [n for n in list(names.values()) + ["code"] if n not in figures]
            if absent:
                raise BadInput(f"{path}: no figure {', '.join(absent)}")
            return [figures[names[pf]] for pf in load.LOADS_PF], int(figures["code"]), words

        curves = self.corners_with("cutoff_load.png", fetch)
        words = one_netlist("cutoff_load.png", curves, 2)
        fig, ax = new_axes(f"Cutoff against output load after trim ({words})",
                           "Load capacitance a side (pF)", "Cutoff (MHz)")
        for corner, (fcs, code, _) in curves.items():
            vdd, temp = self.points[corner]
            ax.plot(load.LOADS_PF, fcs, "o-", color=COLOURS[corner],
                    label=f"{corner}, {vdd:g} V, {temp:g} C, code {code}")
        ax.axhline(lb.FC_TARGET_HZ / 1e6, color="0.3", linestyle=":",
                   label=f"{lb.FC_TARGET_HZ / 1e6:g} MHz")
        fixture_pf = fixture_load_pf()
        ax.axvline(fixture_pf, color="0.6", linestyle="--", label=f"{fixture_pf:g} pF, the benches' load")
        ax.set_xlim(0, 1.05)
        ax.legend(fontsize=8)
        return save(fig, self.out, "cutoff_load.png", self.design)


PLOTS = ("ac_corners", "trim_codes", "thd_amplitude", "noise_density", "cutoff_load")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots.")
    parser.add_argument("--spec", default="build/signoff/lpf/spec", help="spec folder of a signoff run")
    parser.add_argument("--design", default="build/design", help="outputs of the design benches")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--skip-missing", action="store_true",
                        help="skip a plot or corner whose inputs are not there, and say so")
    args = parser.parse_args(argv)
    plots = Plots(args)
    plots.out.mkdir(parents=True, exist_ok=True)

    failed = 0
    for name in PLOTS:
        try:
            path = getattr(plots, name)()
        except Missing as err:
            if args.skip_missing:
                print(f"{name}.png: skipped, {err}")
                continue
            print(f"{name}.png: failed, {err}", file=sys.stderr)
            failed += 1
            continue
        except (BadInput, MeasError) as err:
            print(f"{name}.png: failed, {err}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name}.png: {path} ({path.stat().st_size // 1024} KiB)")
    if failed:
        print(f"{failed} of {len(PLOTS)} plots failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
