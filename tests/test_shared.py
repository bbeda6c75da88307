# ---------------------------------------------------------------------------
# test_shared.py  points of one run share identical decks
# ---------------------------------------------------------------------------

import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lpfbench as lb  # noqa: E402


def fake_runner(monkeypatch):
    """run_ngspice that writes <deck>_x.raw and its log, and counts its calls."""
    calls = []

    def run(deck):
        calls.append(deck)
        (deck.parent / f"{deck.stem}_x.raw").write_text(f"raw of {deck.parent.name}\n")
        deck.with_suffix(".log").write_text("Doing analysis at TEMP = 27.0\n")
        deck.with_suffix(".err").write_text("")
        return deck.with_suffix(".log").read_text()
    monkeypatch.setattr(lb, "run_ngspice", run)
    return calls


def deck_in(folder, inc, body="ac dec 40 20k 20Meg\n", head=""):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "search_4.sp"
    deck.write_text(f"* search\n* {folder.name}\n{head}.include {inc}\n{body}.end\n")
    return deck


def test_second_point_takes_the_first_points_outputs(monkeypatch, tmp_path):
    calls = fake_runner(monkeypatch)
    inc = tmp_path / "cells.spice"
    inc.write_text("* cells\n")
    one = deck_in(tmp_path / "spec" / "thd" / "tt", inc)
    two = deck_in(tmp_path / "spec" / "cutoff" / "tt_temp_0", inc)
    assert lb.temps_of(lb.run_shared(one)) == [27.0]
    assert lb.temps_of(lb.run_shared(two)) == [27.0]
    assert calls == [one]
    assert (two.parent / "search_4_x.raw").read_text() == "raw of tt\n"
    assert two.with_suffix(".shared").is_file()


def test_changed_include_or_text_runs_again(monkeypatch, tmp_path):
    calls = fake_runner(monkeypatch)
    inc = tmp_path / "cells.spice"
    inc.write_text("* cells\n")
    lb.run_shared(deck_in(tmp_path / "spec" / "thd" / "a", inc))
    inc.write_text("* cells, patched\n")
    lb.run_shared(deck_in(tmp_path / "spec" / "thd" / "b", inc))
    lb.run_shared(deck_in(tmp_path / "spec" / "thd" / "c", inc, "ac dec 80 20k 20Meg\n"))
    assert len(calls) == 3


def test_failed_run_is_not_shared(monkeypatch, tmp_path):
    calls = []

    def run(deck):
        calls.append(deck)
        raise lb.BenchError("ngspice failed")
    monkeypatch.setattr(lb, "run_ngspice", run)
    inc = tmp_path / "cells.spice"
    inc.write_text("* cells\n")
    for point in ("a", "b"):
        try:
            lb.run_shared(deck_in(tmp_path / "spec" / "thd" / point, inc))
        except lb.BenchError:
            pass
    assert len(calls) == 2


def test_outside_a_spec_folder_runs_alone(monkeypatch, tmp_path):
    calls = fake_runner(monkeypatch)
    inc = tmp_path / "cells.spice"
    inc.write_text("* cells\n")
    for point in ("a", "b"):
        lb.run_shared(deck_in(tmp_path / "work" / "thd" / point, inc))
    assert len(calls) == 2


def test_seed_counts_only_with_mismatch_libraries(monkeypatch, tmp_path):
    calls = fake_runner(monkeypatch)
    inc = tmp_path / "cells.spice"
    inc.write_text("* cells\n")
    plain = ".lib models/cornerMOSlv.lib mos_ss\n.option seed={} method=gear\n"
    mism = ".lib models/cornerMOSlv.lib mos_ss_mismatch\n.option seed={} method=gear\n"
    for k in (1, 2):
        lb.run_shared(deck_in(tmp_path / "spec" / "yield" / f"p{k}", inc, head=plain.format(k)))
    assert len(calls) == 1
    for k in (1, 2):
        lb.run_shared(deck_in(tmp_path / "spec" / "yield" / f"m{k}", inc, head=mism.format(k)))
    assert len(calls) == 3
