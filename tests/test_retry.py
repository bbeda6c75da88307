# ---------------------------------------------------------------------------
# test_retry.py  run_at_code repeats a stopped run once
# ---------------------------------------------------------------------------

import sys
import types

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lpfbench as lb  # noqa: E402


def env_in(tmp_path):
    env = types.SimpleNamespace(dir=tmp_path, netlist=tmp_path / "cells.spice")
    env.netlist.write_text("* cells\n")
    return env


def fake_runs(monkeypatch, errors):
    """run_ngspice that raises the listed errors in turn (None: succeeds), and records
    the deck's text at each call."""
    seen = []

    def run(deck):
        seen.append(deck.read_text())
        err = errors[len(seen) - 1]
        if err:
            raise lb.BenchError(err)
        return "ok"
    monkeypatch.setattr(lb, "run_ngspice", run)
    return seen


STOP = "ngspice failed on s.sp (exit 0): Error: Transient op failed, timestep too small"


def test_stop_then_fine_steps(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, [STOP, None])
    assert lb.run_at_code(env_in(tmp_path), "* header\n", 3, "s", "ac dec 10 1k 1Meg", "t") == "ok"
    assert len(seen) == 2
    assert lb.OPTRAN_LINE in seen[0] and lb.OPTRAN_FINE_LINE not in seen[0]
    assert lb.OPTRAN_FINE_LINE in seen[1] and "0 1e-07 uic" in seen[1]
    assert "alterparam code=3" in seen[1]


def test_second_stop_raises(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [STOP, STOP])
    with pytest.raises(lb.BenchError, match="timestep too small"):
        lb.run_at_code(env_in(tmp_path), "* header\n", 3, "s", "op", "t")


def test_other_error_not_repeated(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, ["ngspice failed on s.sp (exit 1): Error: no such vector"])
    with pytest.raises(lb.BenchError, match="no such vector"):
        lb.run_at_code(env_in(tmp_path), "* header\n", 3, "s", "op", "t")
    assert len(seen) == 1


def test_first_run_passes_alone(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, [None])
    lb.run_at_code(env_in(tmp_path), "* header\n", 0, "s", "op", "t")
    assert len(seen) == 1 and "0 5e-07 uic" in seen[0]
