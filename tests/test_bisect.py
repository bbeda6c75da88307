# ---------------------------------------------------------------------------
# test_bisect.py  trim code bisection against the full search
# ---------------------------------------------------------------------------

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import lpfbench as lb  # noqa: E402


def ladder(fc0, step):
    return [fc0 * step ** c for c in lb.CODES]


CASES = [ladder(0.75e6, 1.075), ladder(0.80e6, 1.075), ladder(0.93e6, 1.075),
         ladder(1.02e6, 1.06), ladder(0.60e6, 1.05), ladder(0.9e6, 1.0 + 1e-4),
         [0.8e6, 0.85e6, 0.9e6, 0.95e6, 1.05e6, 1.1e6, 1.2e6, 1.3e6]]


@pytest.mark.parametrize("fcs", CASES)
def test_same_code_as_the_full_search(fcs):
    runs = []

    def evaluate(c):
        runs.append(c)
        return fcs[c]
    code, seen = lb.bisect_codes(evaluate)
    assert code == lb.nearest_code(dict(enumerate(fcs)))
    assert len(runs) == len(set(runs)) <= 4
    assert all(seen[c] == fcs[c] for c in seen)


def test_every_target_position():
    fcs = ladder(0.7e6, 1.075)
    for shift in (0.5 + 0.01 * k for k in range(120)):
        scaled = [f * shift for f in fcs]
        code, _ = lb.bisect_codes(lambda c: scaled[c])
        assert code == lb.nearest_code(dict(enumerate(scaled)))


def test_falling_cutoff_raises():
    fcs = list(reversed(ladder(0.8e6, 1.075)))
    with pytest.raises(lb.BenchError, match="does not rise"):
        lb.bisect_codes(lambda c: fcs[c])


def test_near_tie_follows_the_full_search():
    fcs = [0.8e6, 0.85e6, 0.9e6, 1.0e6 / 1.05, 1.05e6, 1.1e6, 1.2e6, 1.3e6]
    code, _ = lb.bisect_codes(lambda c: fcs[c])
    assert code == lb.nearest_code(dict(enumerate(fcs)))
