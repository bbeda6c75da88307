# ---------------------------------------------------------------------------
# test_ac.py  cutoff and signed gain of ideal Butterworth filters
# ---------------------------------------------------------------------------

import math
import tomllib

import numpy as np
import pytest

from conftest import ROOT, butterworth, cli, figures, simulate
from meas import MeasError, read
from meas.ac import PassbandNotFlat, cutoff_hz, dc_gain, response

AC = "ac dec 100 1k 100meg"
SE = ["v(outp)", "v(outn)", "v(in)"]
FD = ["v(outp)", "v(outn)", "v(inp)", "v(inn)"]


def cutoff_row():
    """(min, max) of the cutoff row in MHz, from signoff/lpf.limits.toml."""
    limits = tomllib.loads((ROOT / "signoff" / "lpf.limits.toml").read_text())
    (row,) = [r for r in limits["spec"] if r["name"] == "cutoff"]
    assert row["unit"] == "MHz" and row["figure"] == "cutoff.fc_mhz"
    return row["min"], row["max"]


def test_fd_1mhz_binary(tmp_path):
    raw = read(simulate("bw4_fd_1mhz", AC, FD, tmp_path))
    f, H = response(raw, "outp", "outn", "inp", "inn")
    gain_db, sign = dc_gain(f, H)
    assert sign == +1 and abs(gain_db) < 0.01
    assert cutoff_hz(f, H) == pytest.approx(1e6, rel=0.005)


def test_se_1mhz_ascii(tmp_path):
    raw = read(simulate("bw4_se_1mhz", AC, SE, tmp_path, ascii=True))
    f, H = response(raw, "outp", "outn", "in")
    assert dc_gain(f, H)[1] == +1
    fc = cutoff_hz(f, H)
    assert fc == pytest.approx(1e6, rel=0.005)
    lo, hi = cutoff_row()
    assert lo <= fc / 1e6 <= hi


def test_se_2mhz_is_caught(tmp_path):
    raw = simulate("bw4_se_2mhz", AC, SE, tmp_path)
    run = cli("ac", raw, "--out", "outp", "outn", "--in", "in", "0")
    assert run.returncode == 0, run.stderr
    fc_mhz = figures(run.stdout)["fc_mhz"]
    assert fc_mhz == pytest.approx(2.0, rel=0.005)
    lo, hi = cutoff_row()
    assert not lo <= fc_mhz <= hi


def test_swapped_pair_flips_sign(tmp_path):
    raw = read(simulate("bw4_fd_1mhz", AC, FD, tmp_path))
    f, H = response(raw, "outp", "outn", "inp", "inn")
    f, Hs = response(raw, "outn", "outp", "inp", "inn")
    assert dc_gain(f, H)[1] == +1 and dc_gain(f, Hs)[1] == -1

    # both orders of the input pair
    f, Hi = response(raw, "outp", "outn", "inn", "inp")
    assert dc_gain(f, Hi)[1] == -1
    f, Hb = response(raw, "outn", "outp", "inn", "inp")
    assert dc_gain(f, Hb)[1] == +1

    # same magnitude and cutoff for both
    assert dc_gain(f, H)[0] == pytest.approx(dc_gain(f, Hs)[0], abs=1e-9)
    assert cutoff_hz(f, Hs) == pytest.approx(cutoff_hz(f, H), rel=1e-9)


def test_cli_normal_and_swapped(tmp_path):
    raw = simulate("bw4_fd_1mhz", AC, FD, tmp_path)
    good = cli("ac", raw, "--out", "outp", "outn", "--in", "inp", "inn")
    assert good.returncode == 0, good.stderr
    assert [ln.split(" = ")[0] for ln in good.stdout.splitlines()] == ["gain_db", "gain_sign", "fc_mhz"]
    fig = figures(good.stdout)
    assert fig["gain_sign"] == 1 and abs(fig["gain_db"]) < 0.01
    assert fig["fc_mhz"] == pytest.approx(1.0, rel=0.005)
    bad = cli("ac", raw, "--out", "outn", "outp", "--in", "inp", "inn")
    assert bad.returncode == 0, bad.stderr
    lines = bad.stdout.splitlines()
    assert lines[0].startswith("inverted:") and " = " not in lines[0]
    fig = figures(bad.stdout)
    assert fig["gain_db"] == -100 and fig["gain_sign"] == -1


def test_crossed_gm1_is_inverted(tmp_path):
    raw = simulate("bw4_fd_1mhz_crossed", AC, FD, tmp_path)
    run = cli("ac", raw, "--out", "outp", "outn", "--in", "inp", "inn")
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("inverted:")
    fig = figures(run.stdout)
    assert fig["gain_db"] == -100 and fig["gain_sign"] == -1
    assert fig["fc_mhz"] == pytest.approx(1.0, rel=0.005)


def test_cutoff_interpolation_and_gain_reference():
    # reference is the low-frequency gain, not 0 dB
    f = np.logspace(3, 8, 101)
    H = butterworth(f, 1.23e6, gain=0.5)
    assert cutoff_hz(f, H) == pytest.approx(1.23e6, rel=0.0005)
    g, s = dc_gain(f, H)
    assert s == 1 and g == pytest.approx(20 * math.log10(0.5), abs=1e-6)

    # Cutoffs between grid points read within 0.05 % at 20 points a decade and
    # within 0.55 % at 10 (0.51 % low at 0.917 MHz), so benches sample 20 a decade
    # or more.
    f20 = np.logspace(3, 8, 101)
    for fc in (0.917e6, 1.23e6):
        assert cutoff_hz(f20, butterworth(f20, fc)) == pytest.approx(fc, rel=0.0005)
    f10 = np.logspace(3, 8, 51)
    for fc in (0.917e6, 1.23e6):
        assert cutoff_hz(f10, butterworth(f10, fc)) == pytest.approx(fc, rel=0.0055)


def test_no_crossing_or_not_lowpass_raise():
    f = np.logspace(3, 5.5, 60)  # stops well below 1 MHz
    with pytest.raises(MeasError, match="no -3 dB crossing"):
        cutoff_hz(f, butterworth(f, 1e6))

    # not low-pass at the start
    f = np.logspace(3, 8, 101)
    highpass = butterworth(1e12 / f, 1e6)  # f mapped to fc^2/f
    with pytest.raises(MeasError, match="not low-pass at the start|no sign"):
        cutoff_hz(f, highpass)
    integrator = 1.0 / (1j * f / 1e6)  # phase -90 degrees
    with pytest.raises(MeasError, match="no sign"):
        dc_gain(f, integrator)
    bandpass = (1j * f / 1e6) / (1 + 1j * f / 1e6) ** 2
    with pytest.raises(MeasError, match="not low-pass at the start|no sign"):
        cutoff_hz(f, bandpass)
    # flat phase, rising 20 dB a decade
    rising = 1.0 + f / 1e3
    with pytest.raises(PassbandNotFlat, match="not low-pass at the start"):
        cutoff_hz(f, rising)


def test_response_checks(tmp_path):
    raw = read(simulate("thd_two_harmonics", "tran 10n 2u 0 10n", ["v(outp)", "v(outn)"], tmp_path))
    with pytest.raises(MeasError, match="not an AC analysis"):
        response(raw, "outp", "outn")
