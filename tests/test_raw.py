# ---------------------------------------------------------------------------
# test_raw.py  raw files read alike, damaged ones refused
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import cli, simulate
from meas import MeasError, read

AC = "ac dec 20 1k 100meg"
VECS = ["v(outp)", "v(outn)", "v(in)"]
N = 101  # 20 a decade over 5 decades, both ends


@pytest.fixture
def raws(tmp_path):
    """The 1 MHz single-ended case written binary and ascii."""
    b = simulate("bw4_se_1mhz", AC, VECS, tmp_path, name="bin")
    a = simulate("bw4_se_1mhz", AC, VECS, tmp_path, ascii=True, name="asc")
    return b, a


def test_binary_and_ascii_agree(raws):
    b, a = raws
    assert b.read_bytes().find(b"\nBinary:\n") > 0
    assert a.read_bytes().find(b"\nValues:\n") > 0
    rb, ra = read(b), read(a)
    assert len(rb) == len(ra) == N
    assert rb.is_complex and ra.is_complex
    assert rb.x.dtype == float and rb.x[0] == pytest.approx(1e3)
    np.testing.assert_allclose(rb.x, ra.x, rtol=1e-12)
    np.testing.assert_allclose(rb.v("outp"), ra.v("outp"), rtol=1e-9, atol=1e-15)


def test_names_case_insensitive(raws):
    r = read(raws[0])
    ref = r.v("v(outp)")
    for name in ("outp", "OUTP", "V(OutP)", " v( outp ) "):
        np.testing.assert_array_equal(r.v(name), ref)
    assert not np.array_equal(r.v("outn"), ref)
    assert np.all(r.v("0") == 0)
    with pytest.raises(MeasError, match="no vector"):
        r.v("nosuchnode")


def test_transient_is_real(tmp_path):
    raw = simulate("thd_two_harmonics", "tran 10n 5u 0 10n", ["v(outp)", "v(outn)"], tmp_path)
    r = read(raw)
    assert not r.is_complex and r.v("outp").dtype == float
    assert r.x[0] == 0 and r.x[-1] == pytest.approx(5e-6)


def _damaged(raws, tmp_path):
    """(label, path) of damaged copies of the binary and ascii files."""
    b, a = (p.read_bytes() for p in raws)
    hb = b.find(b"\nBinary:\n") + len(b"\nBinary:\n")
    ha = a.find(b"\nValues:\n") + len(b"\nValues:\n")
    point = 4 * 16  # one complex AC point, frequency and 3 vectors
    cases = {
        # truncated
        "cut_binary_block": b[: hb + (len(b) - hb) // 2 + 7],
        "cut_binary_at_point": b[: len(b) - 5 * point],
        "cut_binary_whole_block": b[:hb],
        "cut_ascii": a[: ha + (len(a) - ha) // 2],
        "cut_ascii_at_point": a[: a.rfind(b"\n", 0, a.rfind(b"%d\t" % (N - 1))) + 1],
        "more_points_in_header": b.replace(b"No. Points: %d" % N, b"No. Points: %d" % (N + 1)),

        # garbled header, sizes or values
        "bad_points_count": b.replace(b"No. Points: %d" % N, b"No. Points: 1x1"),
        "no_points_line": b.replace(b"No. Points: %d\n" % N, b""),
        "more_variables_in_header": b.replace(b"No. Variables: 4", b"No. Variables: 5"),
        "fewer_points_in_header": b.replace(b"No. Points: %d" % N, b"No. Points: %d" % (N - 1)),
        "bad_flags": b.replace(b"Flags: complex", b"Flags: zorp"),
        "real_flags_on_complex": a.replace(b"Flags: complex", b"Flags: real"),
        "junk_after_data": b + b"\x00" * 16,
        "not_a_raw_file": b"hello, this is no raw file\n" * 20,
        "empty": b"",
        "garbled_ascii_value": a.replace(a[ha + 40: ha + 46], b"xx#?zz", 1),
        "nan_in_data": a.replace(a[ha:].split(b"\n")[1].split(b",")[0].strip(), b"nan", 1),
    }
    out = []
    for label, data in cases.items():
        assert data not in (b, a), f"{label}: the damage changed nothing"
        p = tmp_path / f"{label}.raw"
        p.write_bytes(data)
        out.append((label, p))
    out.append(("missing", tmp_path / "nosuchfile.raw"))
    return out


def test_damaged_files_raise(raws, tmp_path):
    damaged = _damaged(raws, tmp_path)
    assert len(damaged) == 18
    for label, path in damaged:
        try:
            read(path)
        except MeasError as e:
            assert str(e), label
        else:
            pytest.fail(f"{label}: read() gave data, no MeasError")


def test_damaged_files_fail_the_cli(raws, tmp_path):
    damaged = dict(_damaged(raws, tmp_path))
    for label in ("missing", "cut_binary_block", "cut_binary_at_point", "cut_ascii",
                  "bad_points_count", "not_a_raw_file"):
        run = cli("ac", damaged[label], "--out", "outp", "outn", "--in", "in", "0")
        assert run.returncode == 1, (label, run.stdout, run.stderr)
        assert run.stdout == "", label
        assert "meas ac:" in run.stderr, label
