# ---------------------------------------------------------------------------
# conftest.py  ngspice runs, command line and planted bugs
# ---------------------------------------------------------------------------

import os

# Hold numpy's BLAS to one thread before any test imports it, because the tests
# share the cores with benches.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def butterworth(f, fc, gain=1.0):
    """Fourth-order Butterworth low-pass response at frequencies f (Hz)."""
    s = 1j * f / fc
    d = 1.0
    for q in (0.5412, 1.3066):
        d = d * (s * s + s / q + 1)
    return gain / d


def ngspice():
    """The ngspice binary; a missing ngspice fails the test (never a skip)."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the measurement tests need it")
    return exe


def simulate(case, analysis, vectors, tmp_path, ascii=False, name=None):
    """Run tests/cases/CASE.cir under ANALYSIS in ngspice -b, one thread, and
    write VECTORS to a raw file in tmp_path (ascii when asked). Returns its path."""
    raw = tmp_path / f"{name or case}.raw"
    deck = tmp_path / f"{name or case}.sp"
    deck.write_text("\n".join([
        f"* {case}: measurement test run",
        f".include {CASES / (case + '.cir')}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii" if ascii else "set filetype=binary",
        analysis,
        f"write {raw} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run([ngspice(), "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice failed on {case}:\n{log[-3000:]}"
    assert raw.is_file(), f"ngspice wrote no raw file for {case}:\n{log[-3000:]}"
    return raw


def cli(*args, cwd=ROOT, pythonpath=None):
    """python3 -m meas ARGS; returns the finished process (stdout, stderr, returncode)."""
    env = dict(os.environ)
    env["PYTHONPATH"] = str(pythonpath or cwd)
    return subprocess.run([sys.executable, "-m", "meas", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, timeout=120, env=env)


def figures(stdout):
    """The 'name = number' lines of a run, as a dict of floats."""
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            out[name.strip()] = float(value)
    return out


def apply_patch(patch_text, tree):
    """Apply a unified diff to the files under tree (paths relative to the project's
    root, a/ and b/ prefixes). Line numbers are ignored, so each hunk's old lines
    must occur exactly once."""
    files = {}
    current = None
    hunk = None
    for line in patch_text.splitlines():
        if line.startswith("+++ "):
            current = line[4:].split("\t")[0].strip()
            current = current[2:] if current.startswith("b/") else current
            files.setdefault(current, [])
        elif line.startswith("--- "):
            continue
        elif line.startswith("@@"):
            hunk = ([], [])
            files[current].append(hunk)
        elif hunk is not None and line[:1] in (" ", "-", "+", ""):
            body = line[1:]
            if line[:1] in (" ", ""):
                hunk[0].append(body)
                hunk[1].append(body)
            elif line[:1] == "-":
                hunk[0].append(body)
            else:
                hunk[1].append(body)
    assert files, "the patch changes no file"
    for rel, hunks in files.items():
        path = tree / rel
        text = path.read_text()
        for old, new in hunks:
            old_s, new_s = "\n".join(old) + "\n", "\n".join(new) + "\n"
            assert text.count(old_s) == 1, f"hunk does not apply once to {rel}:\n{old_s}"
            text = text.replace(old_s, new_s)
        path.write_text(text)


@pytest.fixture
def planted(tmp_path):
    """make(bug, test_file) runs pytest on test_file in a copy of meas/ and tests/
    with tests/cases/bugs/BUG applied (none for None); returns the finished process."""

    def make(bug, test_file):
        tree = tmp_path / "copy"
        shutil.copytree(ROOT / "meas", tree / "meas",
                        ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(ROOT / "tests", tree / "tests",
                        ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copy(ROOT / "pytest.ini", tree / "pytest.ini")
        (tree / "signoff").mkdir()
        shutil.copy(ROOT / "signoff" / "lpf.limits.toml", tree / "signoff" / "lpf.limits.toml")
        if bug is not None:
            apply_patch((CASES / "bugs" / bug).read_text(), tree)
        env = dict(os.environ)
        env["PYTHONPATH"] = str(tree)
        return subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", test_file],
                              cwd=tree, capture_output=True, text=True, timeout=300, env=env)

    return make
