# Measurement code (meas/)

The benches' post scripts turn ngspice raw files into the figures that sign-off
judges. The package is product code and has its own tests (tests/, pytest).

Set-up and test, from the project's root:

    pip install -r requirements.txt      # spicelib 1.6.4, numpy 2.4.6, scipy 1.17.1, pytest 9.2.0
    python3 -m pytest                    # needs ngspice on PATH; a missing ngspice fails

## Command line

Differential output is always v(OUTP) - v(OUTN). Numbers take SPICE suffixes
(330k, 10u, 5meg). Figures are printed as `name = number`; on any measurement
error the message goes to stderr, nothing goes to stdout, and the exit code is 1
(2 for a malformed command line, from argparse).

    python3 -m meas ac RAW --out OUTP OUTN [--in INP INN]
        gain_db = X       DC gain, dB, at the lowest frequency of the plot
        gain_sign = +1|-1
        fc_mhz = X        -3.0103 dB cutoff below the low-frequency gain
      An inverted response (gain_sign -1) first prints a line starting with
      "inverted:" that gives the signed gain and its phase, then gain_db = -100,
      so the dc_gain row fails with a number (DR7). `0` names ground (--in in 0).

    python3 -m meas thd RAW --out OUTP OUTN --f0 F --start T --periods N [--nharm 9]
        thd_pct = X

    python3 -m meas tones RAW --out OUTP OUTN --f1 F1 --f2 F2 --start T --stop T [--amp A]
        g1_db = X         20 log10(A(F1)/A), A the input amplitude of each tone (default 1)
        g2_db = X
        selectivity_db = X   g1_db - g2_db

## What each measure does

- `meas.read(path) -> Raw` (meas/raw.py): one ngspice plot, binary or ascii,
  parsed by spicelib. Before spicelib sees the data the header is checked
  (Flags real or complex, No. Variables equal to the listed variables, No. Points
  a number) and the data block must be exactly the header's size: binary bytes
  = points x variables x 8 (x 16 complex); ascii = one index line and one value
  line a variable for every point, indexes in order, values real or complex as
  the Flags say. A missing, cut or garbled file, a vector of the wrong length,
  a non-finite value or data past the header's points (a second plot: one plot a
  file is read) raise `MeasError`; no partial data is returned. `Raw.x` is the
  real scale; `Raw.v(name)` takes `v(outp)`, `outp`, any case, and `0` (zeros).
- `meas.ac.response(raw, outp, outn, inp=None, inn=None)`: (freq, H),
  H = (v(outp) - v(outn)) / (v(inp) - v(inn)), over 1 with no input given; an
  AC plot only.
- `meas.ac.dc_gain(freq, H) -> (gain_db, sign)`: at the lowest frequency; the
  sign is that of Re H (phase near 180 degrees: -1). When the phase there is
  within 45 degrees of +-90 the sign cannot be told and MeasError is raised.
- `meas.ac.cutoff_hz(freq, H)`: the first frequency where |H| is 3.0103 dB below
  its value at the lowest frequency, found on a cubic of dB against log10 f
  through the four points nearest the crossing (bisection inside the bracketing
  interval). Sample the AC sweep at 20 points a decade or more: that reads
  within 0.05 %, 10 a decade only within 0.55 %. MeasError when the response
  is not low-pass at the start (phase near +-90 degrees, or the gain moving
  0.5 dB or more up to twice the lowest frequency, then its subclass
  PassbandNotFlat, which the yield bench counts as a failed sample) or has no
  crossing in range.
- `meas.thd.thd_pct(t, y, f0, t_start, periods, nharm=9)`: y is resampled by a
  cubic spline on a uniform grid of periods x max(256, 8 nharm) points over
  exactly periods/f0 from t_start (a coherent window: no leakage window), then
  single DFT bins at k f0, k = 1..nharm; THD = sqrt(sum |H_k|^2, k >= 2) / |H_1|
  in %. MeasError when the record does not cover the window or periods is not
  a whole number.
- `meas.tones.amplitude(t, y, f, t_start, t_stop)`: the peak amplitude of one
  DFT bin at f over the window, on a uniform grid of at least 4096 points, 64 a
  period of f and twice the record's points in the window. The window must hold
  a whole number of periods of f (within 0.01 period) or MeasError is raised:
  a leaking 100 kHz tone would swamp a 5 MHz one 40 dB below it.
  `selectivity_db(...)` = 20 log10(A(f1)/A(f2)).
- `meas.pick.worst(values, sense) -> (value, index)`: the smallest for "min",
  the largest for "max", the first on a tie; MeasError on an empty list, another
  sense, or a value that is not a finite number.

Repeated time points (ngspice breakpoints) keep their last value before the
spline. meas limits numpy's BLAS to one thread unless the caller set it.

Selectivity compares two tones only: for a dead filter both sit at the
numerical floor and their ratio means nothing, so a bench that judges
selectivity_db should also look at g1_db (the pass-band tone near 0 dB).

## Test cases (tests/cases/)

Hand-written netlists of ideal elements, no kit:

| case | what | expected |
|---|---|---|
| bw4_fd_1mhz.cir | fourth-order Butterworth, two Gm-C biquads (Q 0.5412, 1.3066) of differential VCCS pairs, 2C a node to ground, ideal CMFB on every pair | fc 1 MHz, gain +1 |
| bw4_fd_1mhz_crossed.cir | the same with Gm1's inputs crossed (planted circuit case) | gain -1, fc 1 MHz |
| bw4_se_1mhz.cir | single-ended two-integrator-loop biquads, differential output pair by E sources | fc 1 MHz, gain +1 |
| bw4_se_2mhz.cir | the same with half the capacitance (planted circuit case) | fc 2 MHz, outside 0.90-1.10 MHz |
| thd_two_harmonics.cir | 0.4 Vpp differential at 330 kHz, 1 % second and 0.5 % third harmonic | THD 1.1180 % |
| two_tones.cir | 0.5 V at 100 kHz and 5 mV at 5 MHz, differential | selectivity 40 dB |
| bugs/*.patch | deliberate test bugs, applied to a copy of meas/ only | the guarding test fails |

## What the tests cover

Each test runs ngspice -b with `set num_threads=1` on a deck it writes into
pytest's tmp_path (the case `.include`d), and reads the raw file it wrote.

- test_raw.py: the same AC run written binary and ascii reads alike; names in
  any case, with or without v(); a transient plot is real. 18 damaged files
  raise MeasError: a binary block cut mid-point, cut at a point boundary and
  cut whole, an ascii file cut mid-way and at a point boundary, a header that
  promises one point more or one variable more than there is or one point fewer,
  a point count that is not a number, no point count, unknown Flags, real Flags
  on complex data, bytes past the data, a text file, an empty file, a garbled
  ascii value, a NaN, and a missing file. Six of them through the command line:
  exit 1, empty stdout.
- test_ac.py: the fully differential 1 MHz case (binary) reads 1 MHz within
  0.5 % and 0 dB with sign +1; the single-ended one (ascii) reads 1 MHz within
  0.5 % and inside the cutoff row's window, read from signoff/lpf.limits.toml;
  the 2 MHz case reads 2 MHz within 0.5 % through the command line and falls
  outside that window; the output pair swapped (and the input pair, in both
  orders) flips the sign while the magnitude and cutoff stay; the command line
  prints "inverted:" and gain_db = -100 for the swapped pair and for the
  crossed-Gm1 netlist; on analytic Butterworth responses with cutoffs between
  grid points (0.917 and 1.23 MHz) the cutoff reads within 0.05 % at 20 points
  a decade and within 0.55 % at 10 a decade, also with a low-frequency gain of
  -6 dB as the reference; a range without crossing, a high-pass, a band-pass, a rising
  response and an integrator raise MeasError; a transient plot is refused.
- test_thd.py: a two-harmonic signal on an uneven time grid (with a repeated
  point) reads 1.1180 % within 1 %; doubling either harmonic, both, or halving
  both reads outside that 1 % (and right for the new signal); a pure sine
  reads under 0.01 %; a short record, a window before the record and a
  fractional period count raise; the ngspice case (binary) reads 1.1180 %
  within 1 % through the command line, and one period too many exits 1.
- test_tones.py: two tones 40 dB apart read 0.5 and 0.005 and 40.00 dB
  (either order, and 33.98 dB with the small tone doubled); a window of 1.5
  periods, past the record, and an absent tone raise; the ngspice case (ascii)
  through the command line prints g1_db 0, g2_db -40, selectivity_db 40 with
  --amp 0.5, and exits 1 on a window of 1.5 periods.
- test_pick.py: unequal values rising, falling and mixed, min and max; a tie;
  empty, bad sense, NaN.
- test_planted.py: each patch in tests/cases/bugs/ is applied to a copy of
  meas/ and tests/ in tmp_path and pytest runs the guarding file there: THD
  doubled (test_thd fails), sign-blind gain (test_ac's swapped-pair test
  fails), the reader's size checks removed (test_raw's damaged-file test fails,
  on the header that gives fewer points than the data: spicelib alone returns
  the first points). The unpatched copy passes test_ac.

## Results and misses

Run: `python3 -m pytest` on the working tree, 2026-12-23, ideal netlists (no
transistors, no kit), ngspice-45: 28 passed. The 1 MHz cases read fc_mhz =
1.00002 (binary and ascii, 100 points a decade); the residue is the netlists'
rounded Q values 0.5412 and 1.3066. The 2 MHz case reads 1.99985 MHz.

Misses (test cases that fail): none in that run.
