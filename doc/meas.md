# Measurement code (meas/)

## 1 Function

The measurement code turns the ngspice raw files that the benches write into
the figures that sign-off judges. It measures the signed DC gain and the -3 dB
cutoff of an AC plot, the THD of a transient plot over whole periods, and the
gains of two tones and their difference. It is product code with its own tests
in tests/ (pytest).

Every failure to measure raises `MeasError`, and no figure is given from
partial data. meas limits numpy's BLAS to one thread unless the caller has set
it.

## 2 Command line

The benches' post scripts call the package as `python3 -m meas` with one of
three commands. The output is always taken differentially, as
v(OUTP) - v(OUTN), and `0` names ground (for example `--in in 0`). Numbers take
SPICE suffixes (330k, 10u, 5meg).

The commands and their arguments are listed in the following table.

| Command | Arguments | Figures printed |
|---|---|---|
| ac | RAW --out OUTP OUTN [--in INP INN] | gain_db, gain_sign, fc_mhz |
| thd | RAW --out OUTP OUTN --f0 F --start T --periods N [--nharm 9] | thd_pct |
| tones | RAW --out OUTP OUTN --f1 F1 --f2 F2 --start T --stop T [--amp A] | g1_db, g2_db, selectivity_db |

Each figure is printed on its own line as `name = number`, with fixed decimals
and never with an exponent. The figures are defined in the following table.

| Figure | Unit | Definition |
|---|---|---|
| gain_db | dB | DC gain at the lowest frequency of the plot |
| gain_sign | | +1 or -1 |
| fc_mhz | MHz | Cutoff 3.0103 dB below the low-frequency gain |
| thd_pct | % | THD up to harmonic nharm (default 9) |
| g1_db | dB | 20 log10(A(F1)/A), A being the input amplitude of each tone (default 1) |
| g2_db | dB | 20 log10(A(F2)/A) |
| selectivity_db | dB | g1_db - g2_db |

An inverted response (gain_sign -1) first prints a line starting with
"inverted:" that gives the signed gain and its phase. Then gain_db is printed
as -100, so the dc_gain row fails with a number (review item DR7).

On any measurement error the message goes to stderr, nothing goes to stdout,
and the exit code is 1. A malformed command line exits with code 2, from
argparse.

## 3 Raw files

`meas.read(path)` (meas/raw.py) returns a `Raw` holding one ngspice plot,
binary or ascii, parsed by spicelib. The header and the size of the data block
are checked before spicelib sees the data, because spicelib 1.6.4 alone reads a
binary block longer than the header's points as the first points. The checks
are listed in the following table.

| Item | Requirement |
|---|---|
| Flags | Real or complex |
| No. Variables | Equal to the number of variables listed |
| No. Points | A number |
| Binary data block | Exactly points x variables x 8 bytes (x 16 for complex data) |
| Ascii data block | One index line and one value line a variable for every point, indexes in order, values real or complex as the Flags say |

A missing, cut or garbled file raises `MeasError`, and so do a vector of the
wrong length, a non-finite value and data past the header's points. Data past
the points would be a second plot, and one plot a file is read. No partial data
is returned.

`Raw.x` is the real scale. `Raw.v(name)` accepts `v(outp)` or `outp` in any
case, and `0` gives zeros.

## 4 AC figures

`meas.ac.response(raw, outp, outn, inp=None, inn=None)` returns (freq, H), with
H = (v(outp) - v(outn)) / (v(inp) - v(inn)). With no input given the output is
taken over 1. It accepts an AC plot only.

`meas.ac.dc_gain(freq, H)` returns (gain_db, sign) at the lowest frequency. The
sign is that of Re H, so a phase near 180 degrees gives -1. When the phase
there is within 45 degrees of +-90 the sign cannot be told and `MeasError` is
raised.

`meas.ac.cutoff_hz(freq, H)` returns the first frequency where |H| is
3.0103 dB below its value at the lowest frequency. The crossing is found on a
cubic of dB against log10 f through the four points nearest it, by bisection
inside the bracketing interval. The AC sweep should be sampled at 20 points a
decade or more, which reads within 0.05 %. At 10 points a decade the cutoff
reads only within 0.55 %.

`cutoff_hz` raises `MeasError` when the response has no crossing in range or is
not low-pass at the start. A response is not low-pass at the start when its
phase there is near +-90 degrees, or when its gain moves 0.5 dB or more up to
twice the lowest frequency. The second case raises the subclass
`PassbandNotFlat`, which the yield bench counts as a failed sample.

## 5 Transient figures

`meas.thd.thd_pct(t, y, f0, t_start, periods, nharm=9)` resamples y by a cubic
spline on a uniform grid of periods x max(256, 8 nharm) points over exactly
periods/f0 from t_start. The window is then coherent and needs no leakage
window. The harmonics k f0 (k = 1 to nharm) are single DFT bins, and
THD = sqrt(sum |H_k|^2, k >= 2) / |H_1|, in %. `MeasError` is raised when the
record does not cover the window or when periods is not a whole number.

`meas.tones.amplitude(t, y, f, t_start, t_stop)` returns the peak amplitude of
one DFT bin at f over the window. Its uniform grid has as many points as the
largest of 4096, 64 a period of f and twice the record's points in the window,
and at most 4 million. The window must hold a whole number of periods of f (within
0.01 period), or `MeasError` is raised, because a leaking 100 kHz tone would
swamp a 5 MHz one 40 dB below it. `meas.tones.selectivity_db(...)` returns
20 log10(A(f1)/A(f2)).

Repeated time points (ngspice breakpoints) keep their last value before the
spline.

Selectivity compares two tones only. For a dead filter both sit at the
numerical floor and their ratio means nothing, so a bench that judges
selectivity_db should also look at g1_db (the pass-band tone near 0 dB).

`meas.step.response(t, y, step, freqs)` gives the frequency response of a
discrete-time system from its step response y[n] at t[n] = n dt, as the DTFT of
h[n] = y[n] - y[n-1] over the step. It is exact for a linear model stepped at dt, and
the model bench reads the model's cutoff from it. `MeasError` is raised when the
record is not uniform from n = 1, holds a value that is not finite, has a zero step, or
has not settled (its last tenth moves more than 1e-4 of the final value).
tests/test_step.py checks it on a forward-Euler first-order system whose discrete
response is known exactly, at 1 and 2 MHz, with the step's size and sign divided out,
and on damaged records.

## 6 Worst value

`meas.pick.worst(values, sense)` returns (value, index) of the smallest value
for "min" and of the largest for "max", and the first one on a tie.
`MeasError` is raised on an empty list, on another sense and on a value that is
not a finite number.

## 7 Set-up and tests

The packages are pinned in requirements.txt (spicelib 1.6.4, numpy 2.4.6,
scipy 1.17.1, pytest 9.2.0). The tests need ngspice on PATH, and a missing
ngspice fails them. From the project's root they are installed and run with the
following commands.

    pip install -r requirements.txt
    python3 -m pytest

A test that simulates runs ngspice -b with `set num_threads=1` on a deck it
writes into pytest's tmp_path, with the case `.include`d, and reads the raw
file it wrote.

### 7.1 Test cases

The test cases in tests/cases/ are hand-written netlists of ideal elements and
use no kit. They are listed in the following table.

| Case | Circuit | Expected |
|---|---|---|
| bw4_fd_1mhz.cir | Fourth-order Butterworth, two Gm-C biquads (Q 0.5412, 1.3066) of differential VCCS pairs, 2C a node to ground, ideal CMFB on every pair | fc 1 MHz, gain +1 |
| bw4_fd_1mhz_crossed.cir | The same with Gm1's inputs crossed (planted circuit case) | gain -1, fc 1 MHz |
| bw4_se_1mhz.cir | Single-ended two-integrator-loop biquads, differential output pair by E sources | fc 1 MHz, gain +1 |
| bw4_se_2mhz.cir | The same with half the capacitance (planted circuit case) | fc 2 MHz, outside 0.90 to 1.10 MHz |
| thd_two_harmonics.cir | 0.4 Vpp differential at 330 kHz, 1 % second and 0.5 % third harmonic | THD 1.1180 % |
| two_tones.cir | 0.5 V at 100 kHz and 5 mV at 5 MHz, differential | selectivity 40 dB |
| bugs/*.patch | Deliberate test bugs, applied to a copy of meas/ only | The guarding test fails |

### 7.2 Raw files (test_raw.py)

The same AC run written binary and ascii reads alike. Names are accepted in any
case, with or without v(), and a transient plot reads as real.

Eighteen damaged files must each raise `MeasError`. They are listed in the
following table.

| Damage | Files |
|---|---|
| Truncated | A binary block cut mid-point, cut at a point boundary and cut whole, an ascii file cut mid-way and at a point boundary |
| Header counts | A header that promises one point more, one variable more or one point fewer than the file holds, a point count that is not a number, no point count |
| Flags | Unknown Flags, real Flags on complex data |
| Data | Bytes past the data, a garbled ascii value, a NaN |
| Not a raw file | A text file, an empty file, a missing file |

Six of them are also given to the command line, which must exit with code 1 and
an empty stdout.

### 7.3 AC figures (test_ac.py)

The fully differential 1 MHz case (binary) reads 1 MHz within 0.5 % and 0 dB
with sign +1. The single-ended one (ascii) reads 1 MHz within 0.5 % and lies
inside the cutoff row's window, which is read from signoff/lpf.limits.toml. The
2 MHz case reads 2 MHz within 0.5 % through the command line and falls outside
that window.

Swapping the output pair flips the sign while the magnitude and the cutoff stay,
and so does swapping the input pair, in both orders. The command line prints
"inverted:" and gain_db = -100 for the swapped pair and for the crossed-Gm1
netlist.

On analytic Butterworth responses with cutoffs between grid points (0.917 and
1.23 MHz) the cutoff reads within 0.05 % at 20 points a decade and within
0.55 % at 10 a decade. A response with a low-frequency gain of -6 dB reads its
cutoff against that gain.
A range without crossing, a high-pass, a band-pass, a rising response and an
integrator raise `MeasError`, and a transient plot is refused.

### 7.4 THD (test_thd.py)

A two-harmonic signal on an uneven time grid with a repeated point reads
1.1180 % within 1 %. Doubling either harmonic or both, or halving both, reads
outside that 1 % and right for the new signal. A pure sine reads under 0.01 %.
A short record, a window before the record and a fractional period count
raise. The ngspice case (binary) reads 1.1180 % within 1 % through the command
line, and one period too many exits with code 1.

### 7.5 Tones (test_tones.py)

Two tones 40 dB apart read 0.5, 0.005 and 40.00 dB, in either order, and
33.98 dB with the small tone doubled. A window of 1.5 periods, a window past the
record and an absent tone raise. Through the command line the ngspice case
(ascii) prints g1_db 0, g2_db -40 and selectivity_db 40 with --amp 0.5, and
exits with code 1 on a window of 1.5 periods.

### 7.6 Worst value (test_pick.py)

Unequal values rising, falling and mixed are picked for min and max, and a tie
gives the first. An empty list, a bad sense and a NaN raise.

### 7.7 Planted bugs (test_planted.py)

Each patch in tests/cases/bugs/ is applied to a copy of meas/ and tests/ in
tmp_path, and pytest runs the guarding file there. The planted bugs are listed
in the following table.

| Patch | Bug | Guarding test that fails |
|---|---|---|
| thd_doubled.patch | THD doubled | test_thd.py, test_known_thd_reads_right |
| gain_sign_blind.patch | Sign-blind gain | test_ac.py, test_swapped_pair_flips_sign |
| raw_unchecked.patch | The reader's size checks removed | test_raw.py, test_damaged_files_raise |

The damaged-file test catches raw_unchecked.patch on the header that gives
fewer points than the data, because spicelib alone returns the first points.
The unpatched copy passes test_ac.py.

### 7.8 Bench driver tests

tests/ also holds tests of the benches' driver (benches/lpfbench.py) and of the
yield bench. They run no simulation and are listed in the following table.

| File | Checks |
|---|---|
| test_bisect.py | bisect_codes picks the code of the full search (nearest_code) on seven sets of eight cutoffs with at most four runs, at 120 target positions and on a near tie. A falling cutoff raises. |
| test_live.py | check_live passes a running filter and fails a dead bias, a node 80 mV from vcmref and a point with no gain. |
| test_retry.py | run_at_code repeats a run that stopped on a time step once with fine steps. A second stop raises, another error is not repeated, and a first run that passes runs alone. |
| test_yield_shape.py | sample_cutoff gives the cutoff of a plain low-pass, fails a sample whose passband dips at the start, and voids the run when there is no -3 dB crossing. |

## 8 Results and misses

Run `python3 -m pytest -q tests` on the working tree, 2026-12-25, ideal
netlists (no transistors, no kit), ngspice-45, gave 49 passed.

In the same session the command line read the AC cases at 100 points a decade
from 1 kHz to 100 MHz. The results are listed in the following table.

| Case | Raw file | fc_mhz | gain_sign |
|---|---|---|---|
| bw4_fd_1mhz.cir | binary and ascii | 1.00002 | +1 |
| bw4_se_1mhz.cir | binary and ascii | 1.00002 | +1 |
| bw4_se_2mhz.cir | binary | 2.00003 | +1 |
| bw4_fd_1mhz_crossed.cir | binary | 1.00002 | -1 (inverted) |

The residue is the netlists' rounded Q values 0.5412 and 1.3066. The analytic
response with these Q values (butterworth in tests/conftest.py, computed in the
same session) has its -3 dB point at 1.0000178 MHz.

No test case failed in that run.
