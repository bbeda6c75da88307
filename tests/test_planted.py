# ---------------------------------------------------------------------------
# test_planted.py  planted bugs caught in a copy of meas/
# ---------------------------------------------------------------------------

import pytest

# patch, guarding file, guarding test
BUGS = [
    ("thd_doubled.patch", "tests/test_thd.py", "test_known_thd_reads_right"),
    ("gain_sign_blind.patch", "tests/test_ac.py", "test_swapped_pair_flips_sign"),
    ("raw_unchecked.patch", "tests/test_raw.py", "test_damaged_files_raise"),
]


@pytest.mark.parametrize("bug,test_file,guard", BUGS, ids=[b for b, _, _ in BUGS])
def test_planted_bug_is_caught(planted, bug, test_file, guard):
    run = planted(bug, test_file)
    assert run.returncode == 1, (
        f"{test_file} did not catch {bug} (exit {run.returncode}):\n{run.stdout[-2000:]}")
    assert f"FAILED {test_file}::{guard}" in run.stdout, run.stdout[-3000:]


def test_copy_without_bug_passes(planted):
    # The unpatched copy must pass, so that a failure above is the bug's.
    run = planted(None, "tests/test_ac.py")
    assert run.returncode == 0, run.stdout[-3000:]
