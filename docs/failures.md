# Design failures

Each failure met while designing, with its cause and fix and the run that showed
it. Every run named here is on the schematic (no layout is drawn yet) in ngspice
with the kit's models, through `signoff sim signoff/lpf.toml BENCH --corner C`
unless it says "scratch" (a copy run by hand and not kept).

## The whole filter (lpf, biquad1, biquad2, benches)

- Biquads solved as lossless sections. Cause: the first capacitors were the
  architecture's lossless totals (C1 1.08 pF, C2 3.70 pF a side for biquad1)
  less an estimate of the nodes' parasitics, while each first-cut cell loses
  about 0.07 gmb at its output (three cells on node A) and carries a 250 fF
  sense capacitor and input wells on its nodes; fo and Q of each section moved
  off their aims. Fix: the totals are solved from the lossy section's equations
  (cells/biquad1.spice) and the MIM parts are what is left after the nodes'
  parasitics as fitted in situ by design_biquad: fo1 0.998 MHz, Q1 0.540, fo2
  1.000 MHz, Q2 1.301 at tt. Run: design_biquad at tt.
- A CM ring in each biquad. Cause: each biquad's loop of two inverting CM stages
  (Gm3 into B, Gm4 back into A) had a CM gain of several with the gm cell's 100
  fF feed-forward capacitors, and the filter's output CM relaxed rail to rail
  with a 15-20 us period. Fix: 250 fF in the gm cell (see below).
- A trim search that could not show its supply. Cause: the search read v(vdd)
  from the AC plot, where it is the small-signal value (0), so the check that the
  search ran at 0.6 V could not pass. Fix: each code's operating point is written
  to its own raw file with v(vdd), and the check reads that; the temperature is
  read from ngspice's own "Doing analysis at TEMP" lines. Run: cutoff at tt.
- A power-up too short for the operating-point check. Cause: the command benches
  compare the filter nodes' CM in the operating point with the end of a power-up
  transient (DR10); at 60 us the CM loops had not settled, and cutoff and noise
  stopped on the check. Fix: 200 us power-up. Run: cutoff and noise at tt.
- A recovered operating point read as a failed run. Cause: the command benches'
  log check failed any line with "singular matrix"; in the trim search at slow,
  ngspice printed that warning for an internal node of the cmfb cell's rppd
  (xrz) at the first try of an operating point, then completed it by its own
  gmin stepping, and all 80 yield runs stopped there. Fix: such a warning fails
  the run unless ngspice reports, within the next lines, that its stepping
  completed; errors, aborts and "timestep too small" still fail every run.
  Run: the whole signoff run (yield at slow).
- A dead filter that read as selective. Cause: at slow the filter passed almost
  nothing at 100 kHz either (G(100 kHz) -7.3 dB), and the ratio of two small
  tones still gave a figure. Fix: tran's post prints selectivity_db = 0 where
  G(100 kHz) is more than 6 dB from 0 dB, with a line saying why, so the row
  function fails with a number. Run: tran at slow.

## The transconductor (gm) and the master CMFB (cmfb)

- Degeneration that became a current source. Cause: the first cut had one load a
  side, W/L 20, on a triode NMOS gated by vcmc; at fast the master pulled vcmc down
  to about 0.3 V with 0.2 V across that device, which then ran saturated, and the
  cell's G_cm fell to 0.17-0.6 gmb (a current source under the load cancels the
  local sense). Fix: each load split into a fixed part at vss (M3a/M4a, sized for
  fast) and a vcmc-degenerated part (M3b/M4b); G_cm now 1.4-4.5 gmb (still under
  1.73 at tt). Run: design_gm at tt, slow, fast.
- A master loop with no dominant pole. Cause: long loads (l=2u, 80 um2 of gate on
  sn) against 100 fF feed-forward capacitors left the sense weak above its RC
  corner, so the master's output CM pole sat near 50 kHz beside the vcmc pole:
  phase margin -5 degrees at tt. Fix: M3b at l=1u, a 1 pF master node, an error
  amplifier of far lower transconductance and 9.6 pF on its high-impedance
  node. Run: cmfb at tt.
- A loop bench that measured its own fixture. Cause: the 8 filter cells of the
  bench had their inputs on vcmref (5 MOhm, 10 pF); their wells coupled their
  output CM, moved by vcmc, into vcmref (up to 3.4 V/V near 16 kHz), and the loop
  gain's phase rose by 200 degrees. In the filter those inputs sit on filter
  nodes. Fix: the bench feeds them from a 10 kOhm source a side at half the
  bench supply. Run: cmfb at tt, scratch runs with the cells' inputs on a stiff
  source.
- A single-stage error amplifier out of range at both ends. Cause: with vcmc
  driving M5/M6 directly, vcmc had to move from 0.47 V at slow (0.57 V supply) to
  0.14 V at fast, mostly the NMOS threshold's shift; at fast the output NMOS had
  0.145 V across it (gds 1.0 uS against gm 3.0 uS) and the loop gain was 13 dB
  with the master 18 mV off, at slow 9 dB. Fix: a second stage, a PMOS into an
  NMOS diode (M10) whose gate is vcmc, so each cell's M5/M6 mirrors a current and
  vcmc follows the threshold; M3b widened to W/L 28 for margin at slow. Loop gain
  now 47 / 31 / 30 dB (tt / slow / fast), master within 2.1 mV. Run: cmfb at tt,
  slow, fast, and scratch runs of the two-stage amplifier's sizes.
- A wide single-finger PMOS. Cause: M11 drawn as one finger of 48u read a
  threshold of 0.50 V against 0.35 V at 16u in the same op, and the slow corner
  got worse as it widened. Fix: M11 in fingers of 4u (w=96u ng=24). Run: scratch
  op of the error amplifier at tt.
- A power-up check too short for the slow corner. Cause: at slow the loop crosses
  over near 1-4 kHz and the sense strings are hundreds of MOhm, so a 400 us
  transient ended 12 mV away from the op. Fix: 1.5 ms; op and transient now agree
  within 0.04 mV at every corner. Run: cmfb at tt, slow, fast.
- Vectors lost between analyses. Cause: ngspice starts a new plot with each
  analysis, so a measure from the vbp search was gone when the next analysis
  used it. Fix: values carried in control variables (set name = $&vector).
- A master that ran to the rail at power-up. Cause: the dominant-pole capacitor
  (9.6 pF) ran from e to vss, so with every node at 0 V it held e at 0 V while the
  supply ramped: M11 fully on, vcmc at 0.55 V by the end of the ramp (startup
  bench), then a slew back at the first stage's 0.1 uA a device: vcmc still 0.28 V
  (final 0.243) at 50 us at tt, 0.52 V at 60 us at slow. Attempts, with the gm
  cell's 100 fF feed-forward capacitors: (1) capacitor returned to vdd: e rises
  with the supply, M11 stays off and vcmc low during the ramp, and the input
  pair pulls e down fast once the bias starts (its pull-down is not limited to
  its bias current); vcmc at tt 0.259 V at 20 us in the filter; pm_deg 55.3 /
  122.5 / 54.2 (tt / slow / fast), below the 60 aim. Runs: startup and cmfb at
  tt, slow, fast. (2) a complementary PMOS half (PMOS pair at the master's
  outputs against two at vcmref, wells at vdd, W/L 1/16, NMOS mirror into e) as a
  pull-up for the slow corner: no change at slow (its devices carry about 0.1 nA
  there), pm_deg 45.9 at fast; removed. Runs: startup and cmfb at tt, slow,
  fast. (3) 4 pF from vcmref to vss inside the cell, to stop the master's wells
  coupling its output into vcmref: pm_deg +0.4 degrees, slower settling;
  removed. Run: cmfb at tt, slow, fast. (4) a series resistor with the
  capacitor (a zero near 410 kHz): 9.6 pF / 40 kOhm pm_deg 76.7 / 123.9 / 71.9;
  smaller capacitors with larger resistors crossed over higher, but at ff
  0.57 V 70 C raised a resonance near 70 kHz of the loops that share vbp and
  vcmref (to 36 dB with 4.8 pF / 80 kOhm, whose phase passed 180 degrees: the
  bench then read pm_deg = 431, a continuous phase one turn off; it now folds
  the phase and fails such a pass). Runs: cmfb at tt, slow, fast and at that
  crossing. With the gm cell's 250 fF capacitors that resonance is gone and
  4.8 pF / 80 kOhm is kept: pm_deg 86.0 / 99.3 / 79.6 (80.9 at ff 0.57 V 70 C),
  t_settle_us 16.1 / 41.4 / 16.9 (first cut 51.3 / 35.7 / 32.6; slow is not
  settled in either). Runs: cmfb and startup at tt, slow, fast; cmfb at four
  crossings. Row startup is still missed at slow: the master gm's sense node,
  docs/blocks/gm.md.
- A filter CM ring hidden by a slow master. Cause: with the gm cell's 100 fF
  feed-forward capacitors the filter's output CM swung 0.07-0.54 V (period
  15-20 us at tt and fast) once vcmc sat at its final value, also with vcmc held
  by an ideal source (scratch copy of the startup run at tt), and with the
  first-cut master from about 75 us on (scratch 150 us copy); the first cut's
  slow vcmc kept it out of the 60 us benches. Fix (gm cell, not this cell): 250
  fF feed-forward capacitors; startup and tran at tt and fast now hold the CM
  within about 1 mV.
- A loop bench on a searched vbp. Cause: the bench set vbp by a dc search of a
  replica pair, a stiff source; the bias cell's vbp is a loop of its own, and
  the first-cut master read 5 degrees less at tt and 14 less at fast on it (55.3
  and 54.2 against 60.4 and 68.2). Fix: benches/cmfb.sp instantiates the bias
  cell (code 4, trim pins through 10 kOhm, vcmref from the fixture's divider);
  the power-up check is 1 ms (slow's tail ends near 260-380 us) and prints
  vcmc_settle_us. Run: cmfb at tt, slow, fast.

## The constant-gmb bias (bias)

- Resistors that were not rppd. Cause: the string's rppd instances were written
  with an `r` prefix (`rsa7 vcb a7 vss rppd w=1u l=...`); rppd is a subcircuit, and
  ngspice read the lines as plain resistors without an error, so the first loop
  ran on wrong resistances. Seen when a bench copy of the string with the same
  lines stopped with "unknown parameter (rppd)". Fix: every rppd is an `x`
  instance. Run: design_bias at tt.
- A trim tap that did not exist. Cause: the string's ends were named top and bot,
  while both trim trees selected taps a0 and b0 at code 0; the wells floated at
  code 0, the replicas saw equal wells and the loop ran away to vbp = 0.05 V
  (gmb 41 uS). Fix: the string's ends are a0 and b0. Run: design_bias at tt, the
  eight codes.
- Start-up markers that never reached the run. Cause: the start-up branch was
  fenced by comment lines for the bench copy to drop; signoff's cells.spice keeps
  no comments, so the copy without start-up changed nothing (and the loop-cut copy
  moved the start-up device too). Fix: the start-up devices are the ones named
  xsu*, and benches/bias_copy.py exits non-zero when its change touches nothing.
- A cut start-up branch that still started. Cause: from uic at 0 V, vbp starts at
  0 V and every PMOS at vbp is on as the supply ramps, so the cell started without
  its start-up branch. Fix: a 2 pF MIM from vdd to vbp (which also holds the input
  devices' |Vgs| through supply steps) makes vbp follow the ramp; without its
  start-up branch the cell now stays near zero current at slow (t_settle 60 us)
  and starts late at tt (59 us). At fast, leakage still starts it in 19 us: the
  zero-current state is not held there (open, docs/blocks/bias.md).
- The buffer's offset was the string's current difference. Cause: the copy of
  vcmref (vcb) absorbs the difference between the string's top current (xms_top,
  drain at vcb + 0.1 V) and its bottom sink (mirrored from xms_ref, whose drain sat
  on the ns diode at 0.12-0.25 V); the channel-length modulation between the two
  gave 5-10% of Is, which over the buffer's gm put vcb 4-13 mV off vcmref (gmb
  moves about 0.4% per mV). Fix, partial: xms at l=8u, 280 kOhm of rppd above
  the ns diode so that xms_ref's drain sits near the string top; the offset is now
  -4.5 to +2 mV over the corners. Run: design_bias at tt, slow, fast and at the
  four supply and temperature points of tt.
- A slow loop failed start-up. Cause: vbp's mirrors at a quarter of IA gave a
  49 kHz unity-gain frequency with the 6 pF load, and the current took 32 us to
  come within 2%. Fix: mirrors at half of IA (ugf 64-85 kHz, phase margin 82-92
  degrees); 16-19 us. Run: bias and design_bias at every corner.
- A mismatch run that measured its probes. Cause: gmb was read from two probe
  devices 2 mV apart on the well; under mismatch their own threshold difference
  read as gmb from -23 to 49 uS. Fix: the probes and the load devices carry
  mm_ok=0 (they stand for nominal input devices), so a sample shows the bias
  cell's share alone. Run: design_bias_mc at slow, 0.57 V, 40 samples.

## Measurement code (meas/)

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
