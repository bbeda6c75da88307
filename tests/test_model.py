# ---------------------------------------------------------------------------
# test_model.py  SystemVerilog model against its own equations
# ---------------------------------------------------------------------------

import shutil
import sys

import numpy as np
import pytest

from conftest import ROOT
from meas.ac import cutoff_hz
from meas.step import response
from meas.thd import thd_pct

sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CELL = {"gmb": 12.6e-6, "go": 0.28e-6, "c3": -0.27, "tau": 4.5e-9}
NODES = {"bq1_c1": 2.51e-12, "bq1_c2": 1.45e-12, "bq1_ga": 20e-6, "bq1_gb": 0.0,
         "bq2_c1": 2.53e-12, "bq2_c2": 1.54e-12, "bq2_ga": 0.0, "bq2_gb": 0.0}
DT = 1.0 / (model.TONE_HZ * model.STEPS_PER_PERIOD)
F = model.AC_F_HZ


@pytest.fixture(autouse=True)
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH: the model tests need it")


def analytic(f, nodes=NODES, cell=CELL):
    s = 2j * np.pi * f
    h = 1.0
    for name in ("bq1", "bq2"):
        node = {k: nodes[f"{name}_{k}"] for k in ("c1", "c2", "ga", "gb")}
        h = h * model.section_response(cell, node, s)[1]
    return h


def run(tmp_path, plan, nodes=NODES, cell=CELL):
    return model.run_model(tmp_path, model.model_params(DT, cell, nodes) + plan)


def test_step_cutoff_within_a_tenth_percent_of_the_equations(tmp_path):
    step, _ = run(tmp_path, model.plan_lines([]))
    fc = cutoff_hz(F, response(step[:, 0], step[:, 1], model.STEP_V, F))
    assert fc == pytest.approx(cutoff_hz(F, analytic(F)), rel=0.001)


def test_doubled_time_constants_halve_the_cutoff(tmp_path):
    step, _ = run(tmp_path, model.plan_lines([]))
    fc = cutoff_hz(F, response(step[:, 0], step[:, 1], model.STEP_V, F))
    big = {k: 2 * v if "_c" in k else v for k, v in NODES.items()}
    slow = dict(CELL, tau=2 * CELL["tau"])
    step2, _ = run(tmp_path, model.plan_lines([]), nodes=big, cell=slow)
    fc2 = cutoff_hz(F, response(step2[:, 0], step2[:, 1], model.STEP_V, F))
    assert fc2 == pytest.approx(fc / 2, rel=0.01)


def test_cubic_term_gives_its_third_harmonic(tmp_path):
    # one cell's HD3 is A^2 |c3| / 4 at its input; the filter's THD grows as A^2
    amps = (0.1, 0.2)
    plan = model.plan_lines([(model.TONE_HZ, a, 6e-6, 10) for a in amps], step_s=5e-6)
    _, tones = run(tmp_path, plan)
    thds = [thd_pct(r[:, 0], r[:, 1], model.TONE_HZ, r[0, 0], 10) for r in tones.values()]
    assert thds[1] / thds[0] == pytest.approx(4.0, rel=0.1)
    linear = dict(CELL, c3=0.0)
    _, tones0 = run(tmp_path, plan, cell=linear)
    thd0 = thd_pct(tones0[1][:, 0], tones0[1][:, 1], model.TONE_HZ, tones0[1][0, 0], 10)
    assert thd0 < 0.01 * thds[1]


@pytest.mark.parametrize("damage,says", [
    ("gmb_s 1.26e-05\n", "given twice"),
    ("bogus_s 1\n", "unknown parameter"),
    ("nan", "unparsed parameter line"),
    ("huge", "not a finite number"),
    ("drop", "missing"),
])
def test_bad_parameter_files_stop_the_model(tmp_path, damage, says):
    text = model.model_params(DT, CELL, NODES) + model.plan_lines([])
    if damage in ("nan", "huge"):
        text = text.replace(text.split("\n")[2], "go_s nan" if damage == "nan" else "go_s 1e999")
    elif damage == "drop":
        text = "\n".join(ln for ln in text.split("\n") if not ln.startswith("tau_s"))
    else:
        text = damage + text
    with pytest.raises(model.lb.BenchError, match=says):
        model.run_model(tmp_path, text)
