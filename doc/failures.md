# Design failures

Each failure met while designing, with its cause and fix and the run that showed
it. Every run named here is in ngspice with the kit's models, through
`signoff sim signoff/lpf.toml BENCH --corner C`, on the schematic unless it says
extracted, and "scratch" marks a copy run by hand and not kept. The first cut's
failures come first, then the second cut's.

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
  stopped on the check. Fix: 200 us power-up (400 us since, below). Run: cutoff and noise at tt.
- A recovered operating point read as a failed run. Cause: the command benches'
  log check failed any line with "singular matrix"; in the trim search at slow,
  ngspice printed that warning for an internal node of the cmfb cell's rppd
  (xrz) at the first try of an operating point, then completed it by its own
  gmin stepping, and all 80 yield runs stopped there. Fix: such a warning fails
  the run unless ngspice reports, within the next lines, that its stepping
  completed; errors, aborts and "timestep too small" still fail every run.
  Run: the whole signoff run (yield at slow).
- An operating point at vdd = 0 V. Cause: at slow, 1-5 of the eight codes of
  the trim search failed gmin and source stepping, and ngspice's last resort, a
  transient op, took the supplies' pwl ramp at its time-0 value, 0 V; the op
  "finished successfully" with every node at 0 V and the search stopped on its
  vdd check at every slow point. Not the extracted netlist, nodesets, the
  stepping options, a shunt resistance or the KLU solver; an always-on start-up
  device converged but moved vbp by 31 mV and was not kept. Fix: the supplies
  are held at vdd (a constant pwl) for op and ac, optran ramps them over 20 us
  inside its 300 us transient op, and each power-up transient first sets the
  pwl to the 10 us ramp from 0 V (alter). Code 3 at slow, 27 C, 0.6 V then reads
  vbp 0.1216 V between codes 2 (0.1315) and 4 (0.1110), vdd 0.6 V. Run: cutoff
  at slow.
- Power-up transients that stopped on a time step. Cause, as far as traced: the
  bias's start-up detector latch (su, kb) switching during the supply ramp; at slow
  0 C the transient stopped about 8.6 us into the ramp, or in the transient op,
  with "timestep too small" reported at vcmref_div, the fixture's divider node. rshunt=1e12 in the simulator options only moved the stops: 7 of 40
  yield samples at slow 0 C and one cutoff point stopped with it, and with the
  retuned trim taps the slow search's code 0 stopped in its transient op. Without
  rshunt the retuned circuit lost samples 9, 10, 12, 14 and 24 of the first 29 at
  slow 0 C. A 2 x 200 kOhm divider mended sample 9 but not sample 10, and a 1 ns
  step limit showed kb moving fastest just before the stop. Fix, partial: 37 fF on kb
  (cells/bias.spice) and no rshunt; samples 9, 10, 12, 14 and 24 then ran
  through, by hand, from the run's own decks (scratch). Run: yield at slow, then
  those samples by hand. The next whole run (this cut) still lost samples 2 and
  16 at 0 C in their transient op (the op before the power-up) and samples 7 and 36
  at 70 C in the power-up; before sample 7's stop su, the latch's other node, moved
  fastest. 37 fF from su to vdd mended samples 2, 16 and 7 by hand, but the whole
  run with it lost five samples at 0 C (1, 6, 7, 13, 21) in their transient op, and
  it was taken out again. By hand, the transient op with 1 us steps and a 10 us
  source ramp (`optran 1 1 1 1u 300u 10u`, in place of 0.5 us and 20 us) found the
  op of samples 1, 6 and 7 of that run. Put into every bench, the same line made
  the slow trim search itself fail: codes 4 and 6 of the nominal circuit at 0.6 V,
  27 C took their op from the transient op and it was a dead filter (|H| = 0 at
  20 kHz), so all 80 yield runs at slow stopped (yield at slow, 0.57 V, 0 and 70 C,
  40 samples, build/y1). It was taken out again. Fix: a run at the point that stops
  on a time step is run once more with 0.2 us transient-op steps and 0.1 us power-up
  steps (run_at_code in benches/lpfbench.py); its op is still checked against its
  power-up. In the whole run samples 2 and 16 at 0 C and 7 and 36 at 70 C were
  repeated and passed, and row lv_yield reads 39 of 40 at 0 C (sample 38 at -5.06%)
  and 40 of 40 at 70 C.
- An operating-point check that passed on the phase of a ring. Cause: at fast
  0.57 V, 0 and 27 C, biquad2's CM rings after power-up with a time constant of
  about 65 us at code 4 (19 mV peak to peak at 180-200 us), so the 200 us
  power-up's end differed from the operating point by 3.5-4.6 mV against the
  5 mV check, and by 5.6-11.0 mV once the faster bias start-up excited the ring
  harder. Fix: a 400 us power-up in the command benches and in ac (cutoff at fast
  then within the check at every point). The ring itself is finding DR1
  (signoff/pending, dr1_cm_ring). Run: cutoff at fast.
- A mismatch sample whose cutoff could not be measured voided row lv_yield.
  Cause: in the whole run with biquad1's MIMs centred (not kept), sample 29 at slow
  70 C had a passband that dipped from -1.97 dB at 20 kHz to -2.50 dB at 40 kHz and
  came back to -2.26 dB at 160 kHz, and the cutoff measure refuses a response whose
  gain moves by 0.5 dB or more below twice its lowest frequency; the bench exited
  non-zero and the row had no value. Fix: benches/yield.py counts such a sample as
  failed (ok = 0) and prints why; any other measurement error still voids the run.
  Run: the whole signoff run (yield at slow 70 C).
- A running operating point under an AC with no gain. Cause: each analysis in
  ngspice solves its own operating point, and under the transient op the solution
  depends on the state that it starts from. In a copy of the slow trim search at
  code 4 with `optran 1 1 1 1u 300u 10u`, op then ac gave an op with vbp 0.111 V
  and every node pair within 0.2 mV of vcmref, and an AC with |H| = 8e-14 at
  20 kHz, its outputs moving together. With ac first the AC read |H| = 0.88 and
  the op after it had vbp at 0 V (scratch, noise at slow's search deck). Fix: the
  search checks each code's AC gain at 20 kHz within 6 dB of 0 dB as well as its
  op (check_live in benches/lpfbench.py). The runs at the point still compare only
  the op command's solution with the power-up (signoff/pending, search_op_check).
- A loop bench whose operating point came from a transient op. Cause: at slow the cmfb
  bench's op failed gmin and source stepping, and in ngspice's transient op the loop's
  1 GH break passes no current, so the 1 F injection capacitor held the master's gates
  at 0 V and the op gave the master's outputs 200 mV over vcmref (pm_deg -180). Fix:
  the supplies held at vdd, optran's ramp, and the injection source's DC set to vcmc
  from the power-up; pm 85.2 deg at slow in the whole run. A 1 ms transient op let the inductor's current
  grow and broke the loop's DC gain. Run: cmfb at slow.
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
  doc/blocks/gm.md.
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
  zero-current state is not held there (open, doc/blocks/bias.md).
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

## Second cut: the transconductor, the master and the biquads

- Node A of biquad1 could not hold its cells. Cause: the 20u/5u input device's
  gate-bulk capacitance is 250 fF (85 fF for 16u/2u, scratch AC run), and with
  two damping cells node A carried about 2.0 pF on the schematic against the
  2.17 pF that Q 0.541 allows; extracted it read about 1.7 times that (fo1
  0.696 MHz, q1 0.652 at code 4, design_biquad at tt with the drawn block).
  Fix: one damping cell and an rppd damping resistor, so that node A carries
  three outputs and two inputs and C1 can be larger for the same Q.
- A scaled input cell that ran the output into its headroom. Cause: biquad2's
  Gm1 at 1.15 gmb (a generated copy of gm with every width scaled) lifted the
  DC gain by 1.2 dB, which fixed slow's DC gain, but the output then swung 15%
  more and THD at tt went from 0.17% to 0.96% (thd at tt, with and without the
  scaled cell, and with the copy at 1.0, which read 0.17%). Fix: none kept; the
  scaled cell was removed and slow's DC gain stays open.
- A bias that overshot released the hold early. Cause: the hold's delay comes
  from a PMOS at vbp, and while the first second-cut bias took vbp to 0 V after
  its start-up kick, xdp carried tens of times its current and released sn 2-3 us
  after the start, with the outputs' CM still 100-200 mV high (startup at slow,
  traced by hand). Fix: the bias's current-limited start-up (below) and xdp at
  0.3u/10u, so that the release comes about 5 us after vbp settles.
- A hold of NMOS switches alone. Cause: at power-up the outputs' CM reaches
  the rail, and an NMOS switch with its gate at vdd passes nothing there. Fix:
  transmission gates, the PMOS halves gated by the delay node.
- A master buffer with an offset. Cause: the copy of vcmref for the master's
  wells was a W/L 4 mirror-loaded pair whose diode sat 60 mV from the output,
  and the copy came out 2.0 mV low (scratch op of the cmfb bench at tt); the
  slaves' CM followed it by about 1.5 mV a mV. Fix: W/L 16 loads, 0.23 mV at tt;
  the slaves' CM within 0.66 mV at every corner (cmfb).
- A loop that slewed at slow. Cause: the error amplifier's capacitor to vdd held
  e near vdd through the ramp; after the bias started, e had to fall by 0.3 V at
  the first stage's few nA at ss 0 C (2 mV/us), and vcmc came back over 30 us.
  Fix: the capacitor split half to vdd and half to vss (startup at slow with the
  first second-cut bias: within 2% from 22.7 us, where the capacitor all to vdd
  left the output CM 10-45 mV off through the whole 60 us run).
- Smaller feed-forward capacitors. Cause: 100 fF in place of 150 fF, to save
  node capacitance, let the filter's output CM wander by 9.5 mV at tt and 19 mV
  at fast (tran). Fix: kept at 150 fF.
- A wire load that LVS read as an ideal element. Cause: the cparasitic wire loads
  in gm.spice and biquad1.spice made biquad1's LVS fail ("the schematic holds
  ideal elements"). Fix: the cells carry no wire loads; biquad2 and the master
  carry their cells' output wire loads, and biquad1 is simulated extracted.

- A hold that did not hold at slow. Cause: the hold's 2u/0.13u gates see about
  0.27 V of gate drive at ss 0 C 0.57 V (h at vdd, sn near 0.28 V), so through the hold
  the outputs' CM stood 90 mV high, and after it came back on the strings with a time
  constant of some 30-40 us; the input wells then moved the whole filter's current by 7%
  over 150 us, and start-up read 37.8 us. Fix: 16u gates (one finger: the script's
  Metal2 drops do not fit between the fingers of a 0.13u device, 64-128 M2.b errors with
  two or four); start-up at slow 27.0 us, CM error at the end of the run 2.9 mV against
  38 mV. Run: startup at slow, traced in a copy with the sense and hold nodes saved.
- Longer loads that made the filter's CM oscillate. Cause: M3b at 256u/2u halved the
  loss at slow (0.104 to 0.044 gmb) but put four times the gate area on sn, so the
  feed-forward capacitors' 150 fF moved sn by a quarter of what they had; at tt the
  biquads' CM loop oscillated after power-up (+/-170 mV, period some 40 us). Fix: none
  kept; 300 fF feed-forward capacitors stopped it, but biquad1's node A has no MIM
  left to pay for them (doc/blocks/gm.md, section 4, attempt 4). Run: ac at tt.
- A DC gain fix that broke THD. Cause: a cancelling pair on biquad2's node B centred
  the DC gain (+0.79 / -1.14 / +0.38 dB), but it lifts tt's gain as much as slow's and
  its DC current lifted the outputs' CM; THD at tt 2.31%, and 0.61% with the current
  sunk again. Fix: none kept (attempt 5). Run: ac and thd at tt.
- THD at fast 70 C, 0.57 V over its limit (1.76%). Cause: the outputs' swing
  takes the input devices' drains towards triode and M3b into triode at the
  negative peaks, a cubic term of 0.50% of the cell's signal current at +/-77 mV.
  Lower-inversion inputs (24u/4u, 28u/4u) cut the term to 0.28% and 0.19% and the
  filter to 1.59% and 0.75%, but with 28u/4u the cells' G_cm/gmb fell to 1.34 and
  the filter's CM oscillated under the tone at tt (row thd 1.90%); half the sense
  string settled it in biquad2 alone. Fix: none kept yet; the third change needs
  the trim's reach and the bias's start-up set again (doc/blocks/gm.md, section 6).
  Runs: thd at fast 0.57 V, tt, fast and slow 0.57 V, and scratch cell runs.

## Second cut: the bias

- A single string source lost current at the upper codes. Cause: the string
  source at the top end reached vcb + 0.83 dV at code 7, and Is fell 11% from code
  4 to code 7, so the steps at codes 5-7 read 8.2-11% on the cutoff. Fix: one
  source and one sink a code on the code's own taps (steps 7.2-7.5% at every
  corner, design_bias).
- Gate-switched NMOS sinks leaked 10% of Is at fast. Fix: sinks switched at
  their sources.
- W/L 20 mirror diodes were not saturated at fast (77 mV). Fix: W/L 1 units.
- The start-up and the keeper balanced at low current in the DC solution (cmfb
  at slow: vbp 0.185 V, 1.7 uA). Fix: one signal switches both.
- A weaker detector pull-up let the cell with its start-up branch cut start
  alone at fast. Fix: a latching pull-up and a smaller pull-down.
- A 0.3 uA buffer tail gave 1.5 mV sigma on vcb. Fix: 1.2 uA.
- A hard start-up kick. Cause: g1 and vbp were pulled to 0 V before the late
  release, giving a 2.4-2.9 times overshoot of the filter's supply current.
  Fix: current-limited pulls; the peak is 1.0-1.1 times the final current.
- Latch at full current after a hard start, an output stage without headroom
  near vbp = 0, a follower whose sink rose as vbp fell, and a bias_pm of 24 deg
  at slow: fixed in turn by the reference copy's drain, no PMOS degeneration,
  a separate bounded sink and a larger g1 capacitor (doc/blocks/bias.md).
- Geometric taps gave cutoff steps over 8%. Cause: the taps stepped gmb by
  7.2-7.5%, but the cutoff moved by 10.8-13.9% a step (row trim_step, whole run):
  biquad1's rppd damping (2/Rd about 1.6 gmb at code 4) does not follow the code,
  so Q1 falls at the low codes and rises at the high ones, and the cutoff goes as
  about gmb^1.2 at slow and gmb^1.6 at fast. A lossless model of the two sections
  with that damping gives 11.7-9.4% a step at tt against 12.4-8.9% read. Fix: taps
  placed from the three corners' searched cutoffs so that the steepest corner
  steps 7.7% (cells/bias.spice); trim_step 7.69 / 7.21% at fast / tt (cutoff,
  extracted biquad1). The cure in the circuit, damping that follows gmb, needs
  about two more cells' worth of gm on node A and is not built.

- Larger replicas that slowed the start-up. Cause: full-size replicas with the
  core doubled, or replicas at 20u/10u alone, cut the bias's gmb mismatch to
  1.39% and 1.41%. At slow, though, the filter's supply current then settled at
  35.8 us and 34.0 us against 26.4 us (with the first it overshot by 18% against
  6.5%), and bias_pm fell by 3-4 deg. A larger g1 capacitor restored the margin but not the
  settling. The cause was not traced (doc/blocks/bias.md, section 4). Fix: none
  kept then. Runs: design_bias_mc, startup and bias at slow.
- A start-up held by the loop's own tail at fast 0.57 V and by windup at slow.
  Cause: at fast 0.57 V the detector released with the current at 42% of final
  and the loop, crossing over at 57 kHz, closed the rest with a 2.5 us time
  constant (23.9 us); at slow the release came before the PMOS mirror conducted,
  xnao alone pulled g1 past its value, and vbp undershot by 7 mV (26.4 us). Fix:
  g1's MIM 4.1 to 2.4 pF in series with a 0.5u/160u rhigh (a zero by the
  77-116 kHz crossover), which also let the 20u/10u replicas in: start-up 17.1 /
  17.5 / 15.1 us and 16.9 us at fast 0.57 V, bias_pm 67-69 deg, bias_mismatch
  1.45%. 2.4 pF alone overshot by 38% at slow, and 0.5u/300u kept the detector
  from engaging at fast 0.57 V (doc/blocks/bias.md, section 7). Runs: startup,
  bias, design_bias at tt, slow, fast; design_bias_mc at slow.

## Second cut: the layout of biquad1

- Guard ring against the gate (pSD.i, pSD.j), narrow sense devices (M1.d,
  M1.b), vias refused in user units, off-grid label points (M1.b, M2.a),
  isolated Via4 pads (M4.d), a rotated rppd ring via (M1.d), gate contacts
  assumed at both ends (M1.d, M2.b, V1.b) and an upward gate wire against a
  down-going one (M2.b): each fixed in layout/biquad1.tcl, which now stops on the
  last kind (doc/blocks/biquad1_layout.md).
- First routing loaded node A. Cause: one track per net across the whole block
  put 327 fF on ap and moved fo at code 4 from 1.008 to 0.693 MHz (extracted).
  Fix, partial: spines in each tile, a separate bus channel and the ports' rows
  nearest the bus.
- Unit ratio: C2/C1 had no even split within 0.5%. Fix: a fitted unit size.

- biquad1's pole over its limit at slow. Cause: the MIMs were fitted on the
  schematic, and the extracted section stands at 1.027 MHz at tt, code 4; at slow
  the search takes code 5 (1.006 MHz at 27 C, 0.6 V) and the cells' loss at 0 C,
  0.57 V raises the pole by 10.3% to 1.110 MHz. Fix: none kept. MIMs centred on the
  extracted layout (10.905 and 9.955 um square a side) read 1.007 / 1.086 / 0.965
  MHz, but the filter's cutoff fell to 0.904 MHz at fast 70 C, 0.57 V and lv_yield
  at slow 70 C to 37 of 40 in the whole run; one step larger (12.17 and 10.54 um)
  took that cutoff to 0.897 MHz (doc/blocks/biquad1_layout.md, section 7). Runs:
  signoff run of both configurations, cutoff at tt, slow and fast.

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
