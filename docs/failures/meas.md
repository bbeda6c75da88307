# Design failures: measurement code (meas/)

- Cutoff off by 0.5 % on a coarse grid. Cause: the -3 dB point was first
  interpolated linearly in dB against log f; on a Butterworth response sampled
  20 points a decade, cutoffs between grid points (0.917 and 1.23 MHz) read
  up to 0.48 % low (2.6 % at 10 a decade). Fix: a cubic through the four
  nearest points and bisection inside the bracketing interval: within 0.03 % at
  20 a decade, 0.51 % at 10. Run: a numpy check of analytic responses, then
  test_ac.py.
- spicelib reads too much as good. Cause: a binary file whose header gives fewer
  points than its data block holds is read by spicelib 1.6.4 as the first
  points, silently; its get_axis() also raised "This RAW file does not have an
  axis" on ngspice binary AC files. Fix: meas/raw.py checks the header and the
  data block's exact size itself before spicelib parses it, and takes the scale
  as the first variable by name. Guarded by tests/cases/bugs/raw_unchecked.patch.
- Damaged-file cases that damaged nothing. Cause: two cases of test_raw.py
  replaced header text that was not in the file (the variable count, counted
  without the scale; the ascii point index, written with a leading space), so
  they tested an intact file; one of them passed read() and showed it. Fix: the
  cases are built from the file's own counts, and each asserts that it changed
  the file.
