# Design failures

## 1 The filter (lpf, biquad1, biquad2) and its benches

- **Biquads solved as lossless sections.** The first capacitors were the
  architecture's lossless totals (C1 1.08 pF, C2 3.70 pF a side for biquad1)
  less an estimate of the nodes' parasitics. Each first-cut cell, however, loses
  about 0.07 gmb at its output (three cells on node A) and carries a 250 fF
  sense capacitor and input wells on its nodes, and fo and Q of each section
  moved off their aims. The totals are now solved from the lossy section's
  equations (cells/biquad1.spice), and the MIM parts are what is left after the
  nodes' parasitics as fitted in situ by design_biquad. The sections read fo1
  0.998 MHz, Q1 0.540, fo2 1.000 MHz and Q2 1.301 at tt. Seen in design_biquad
  at tt.
- **A CM ring in each biquad.** Each biquad's loop of two inverting CM stages
  (Gm3 into B, Gm4 back into A) had a CM gain of several with the gm cell's
  100 fF feed-forward capacitors, and the filter's output CM relaxed from rail
  to rail with a 15-20 us period. Fixed by 250 fF in the gm cell (section 2.1,
  "A filter CM ring hidden by a slow master").
- **A trim search that could not show its supply.** The search read v(vdd) from
  the AC plot, where it is the small-signal value (0), so the check that the
  search ran at 0.6 V could not pass. Each code's operating point is now written
  to a raw file of its own with v(vdd), and the check reads that. The
  temperature is read from ngspice's "Doing analysis at TEMP" lines. Seen in
  cutoff at tt.
- **A power-up too short for the operating-point check.** The command benches
  compare the filter nodes' CM in the operating point with the end of a power-up
  transient (DR10). At 60 us the CM loops had not settled, and cutoff and noise
  stopped on the check. Fixed by a 200 us power-up, since raised to 400 us (see
  "An operating-point check that passed on the phase of a ring" below). Seen in
  cutoff and noise at tt.
- **A recovered operating point read as a failed run.** The log check of the
  command benches failed any line with "singular matrix". In the trim search at
  slow, ngspice printed that warning for an internal node of the cmfb cell's
  rppd (xrz) at the first try of an operating point and then completed the
  operating point by its own gmin stepping, and all 80 yield runs stopped there.
  Such a warning now fails the run unless ngspice reports, within the next
  lines, that its stepping completed. Errors, aborts and "timestep too small"
  still fail every run. Seen in the whole signoff run (yield at slow).
- **An operating point at vdd = 0 V.** At slow, 1-5 of the eight codes of the
  trim search failed gmin and source stepping. ngspice's last resort, a
  transient op, took the supplies' pwl ramp at its time-0 value of 0 V, and the
  op "finished successfully" with every node at 0 V, so the search stopped on its
  vdd check at every slow point. The extracted netlist, nodesets, the stepping
  options, a shunt resistance and the KLU solver were each ruled out. An
  always-on start-up device converged but moved vbp by 31 mV and was not kept.
  Fixed by holding the supplies at vdd (a constant pwl) for op and ac. optran
  ramps them over 20 us inside its 300 us transient op, and each power-up
  transient first sets the pwl to the 10 us ramp from 0 V (alter). Code 3 at
  slow, 27 C, 0.6 V then reads vbp 0.1216 V, between codes 2 (0.1315) and 4
  (0.1110), with vdd at 0.6 V. Seen in cutoff at slow.
- **Power-up transients that stopped on a time step.** As far as traced, the
  cause is the bias's start-up detector latch (su, kb) switching during the
  supply ramp. At slow 0 C the transient stopped about 8.6 us into the ramp, or
  in the transient op, with "timestep too small" reported at vcmref_div, the
  fixture's divider node. rshunt=1e12 in the simulator options only moved the
  stops. With it, 7 of 40 yield samples at slow 0 C and one cutoff point
  stopped, and with the retuned trim taps the slow search's code 0 stopped in
  its transient op. Without rshunt the retuned circuit lost samples 9, 10, 12,
  14 and 24 of the first 29 at slow 0 C. A 2 x 200 kOhm divider mended sample 9
  but not sample 10, and a 1 ns step limit showed kb moving fastest just before
  the stop.

  A partial fix, 37 fF on kb (cells/bias.spice) and no rshunt, let samples 9,
  10, 12, 14 and 24 run through by hand from the run's own decks (scratch). Seen
  in yield at slow, then in those samples by hand. The next whole run (this cut)
  still lost samples 2 and 16 at 0 C in their transient op (the op before the
  power-up) and samples 7 and 36 at 70 C in the power-up. Before the stop of
  sample 7, su, the latch's other node, moved fastest. 37 fF from su to vdd
  mended samples 2, 16 and 7 by hand, but the whole run with it lost five
  samples at 0 C (1, 6, 7, 13, 21) in their transient op, and it was taken out
  again.

  By hand, the transient op with 1 us steps and a 10 us source ramp
  (`optran 1 1 1 1u 300u 10u`, in place of 0.5 us and 20 us) found the op of
  samples 1, 6 and 7 of that run. Put into every bench, the same line made the
  slow trim search itself fail. Codes 4 and 6 of the nominal circuit at 0.6 V,
  27 C took their op from the transient op, and it was a dead filter (|H| = 0 at
  20 kHz), so all 80 yield runs at slow stopped (yield at slow, 0.57 V, 0 and
  70 C, 40 samples, build/y1). The line was taken out again.

  The fix repeats a run at the point that stops on a time step once more, with
  0.2 us transient-op steps and 0.1 us power-up steps (run_at_code in
  benches/lpfbench.py). Its op is still checked against its power-up. In the
  whole run, samples 2 and 16 at 0 C and 7 and 36 at 70 C were repeated and
  passed, and row lv_yield reads 39 of 40 at 0 C (sample 38 at -5.06%) and 40 of
  40 at 70 C.
- **An operating-point check that passed on the phase of a ring.** At fast
  0.57 V, 0 and 27 C, biquad2's CM rings after power-up with a time constant of
  about 65 us at code 4 (19 mV peak to peak at 180-200 us). The end of the
  200 us power-up therefore differed from the operating point by 3.5-4.6 mV
  against the 5 mV check, and by 5.6-11.0 mV once the faster bias start-up
  excited the ring harder. Fixed by a 400 us power-up in the command benches and
  in ac, with which cutoff at fast is within the check at every point. The ring
  itself is finding DR1 (signoff/pending, dr1_cm_ring). Seen in cutoff at fast.
- **The sections' CM ring after power-up.** At tt the outputs' CM rang by up to
  80 mV at about 60 kHz for more than 100 us after the supply ramp, a ring that
  no row held until cm_settle. Above a few kHz a cell's sense node passes only
  C_ff / (C_ff + C_sense) of the outputs' CM to the loads, and the two inverting
  CM stages of biquad2 closed a loop gain near one there. Fixed in biquad2 by
  larger feed-forward capacitors, 436 fF on node A's cells and 296 fF on Gm3,
  with its MIMs smaller by the same amount: cm_settle reads 22.2 / 17.3 / 15.0
  us. 294 fF on every cell gave 39.6 us at tt. biquad1, drawn with 150 fF, still
  rings by a few mV (dr1_cm_ring). The power-up of the command benches and of ac
  then went back from 400 to 120 us. The fix costs THD, Gm3's capacitors most:
  436 fF on every cell read 0.42 / 0.55 / 0.98% against 0.33 / 0.63 / 0.91%
  (0.43-0.45% against 0.18-0.20% at tt once settled), and the built sizes read
  0.38 / 0.58 / 0.96% (doc/blocks/gm.md, section 7.1). Seen in startup and thd at
  tt, slow and fast.
- **A mismatch sample whose cutoff could not be measured voided row lv_yield.**
  In the whole run with biquad1's MIMs centred (not kept), sample 29 at slow
  70 C had a passband that dipped from -1.97 dB at 20 kHz to -2.50 dB at 40 kHz
  and came back to -2.26 dB at 160 kHz. The cutoff measure refuses a response
  whose gain moves by 0.5 dB or more below twice its lowest frequency, so the
  bench exited non-zero and the row had no value. benches/yield.py now counts
  such a sample as failed (ok = 0) and prints why. Any other measurement error
  still voids the run. Seen in the whole signoff run (yield at slow 70 C).
- **A running operating point under an AC with no gain.** Each analysis in
  ngspice solves its own operating point, and under the transient op the
  solution depends on the state that it starts from. In a copy of the slow trim
  search at code 4 with `optran 1 1 1 1u 300u 10u`, op then ac gave an op with
  vbp 0.111 V and every node pair within 0.2 mV of vcmref, and an AC with
  |H| = 8e-14 at 20 kHz, its outputs moving together. With ac first, the AC read
  |H| = 0.88 and the op after it had vbp at 0 V (scratch, noise at slow's search
  deck). The search now checks that each code's AC gain at 20 kHz is within 6 dB
  of 0 dB, as well as its op (check_live in benches/lpfbench.py). The runs at the
  point still compare only the op command's solution with the power-up
  (signoff/pending, search_op_check).
- **A loop bench whose operating point came from a transient op.** At slow the
  cmfb bench's op failed gmin and source stepping. In ngspice's transient op the
  loop's 1 GH break passes no current, so the 1 F injection capacitor held the
  master's gates at 0 V, and the op gave the master's outputs 200 mV over vcmref
  (pm_deg -180). Fixed by holding the supplies at vdd, by optran's ramp, and by
  setting the injection source's DC to vcmc from the power-up. pm reads 85.2 deg
  at slow in the whole run. A 1 ms transient op let the inductor's current grow
  and broke the loop's DC gain. Seen in cmfb at slow.
- **A dead filter that read as selective.** At slow the filter passed almost
  nothing at 100 kHz as well (G(100 kHz) -7.3 dB), and the ratio of two small
  tones still gave a figure. tran's post now prints selectivity_db = 0 where
  G(100 kHz) is more than 6 dB from 0 dB, with a line saying why, so the row
  function fails with a number. Seen in tran at slow.
- **A reference source that set the start-up.** The fixture fed vcmref from
  2 MOhm / 2 MOhm with 1 pF. The pin's gates and wells draw some 20-40 nA while
  the supply ramps, so vcmref ended the ramp 45 mV under vdd/2 and the filter's
  current came up some 5 us later: start-up at tt, 70 C read 23.6 us at 0.57 V
  and 22.2 us at 0.6 V, and no bench saw that it came from the source. The
  fixture and the bias benches now feed vcmref from 200 kOhm / 200 kOhm, the
  datasheet states 100 kOhm as the most (section 3), and startup prints the
  pin's peak current (iref_peak_na). tt 70 C reads 18.2 / 16.8 us. Seen in
  startup at tt, 70 C, extracted.

## 2 The transconductor, the master CMFB and the biquads

### 2.1 First cut

- **Degeneration that became a current source.** The first cut had one load a
  side, W/L 20, on a triode NMOS gated by vcmc. At fast the master pulled vcmc
  down to about 0.3 V with 0.2 V across that device, which then ran saturated,
  and the cell's G_cm fell to 0.17-0.6 gmb, because a current source under the
  load cancels the local sense. Fixed by splitting each load into a fixed part
  at vss (M3a/M4a, sized for fast) and a vcmc-degenerated part (M3b/M4b). G_cm
  is now 1.4-4.5 gmb, still under 1.73 at tt. Seen in design_gm at tt, slow and
  fast.
- **A master loop with no dominant pole.** Long loads (l=2u, 80 um2 of gate on
  sn) against 100 fF feed-forward capacitors left the sense weak above its RC
  corner, so the master's output CM pole sat near 50 kHz beside the vcmc pole,
  and the phase margin was -5 degrees at tt. Fixed by M3b at l=1u, a 1 pF master
  node, an error amplifier of far lower transconductance and 9.6 pF on its
  high-impedance node. Seen in cmfb at tt.
- **A loop bench that measured its own fixture.** The 8 filter cells of the
  bench had their inputs on vcmref (5 MOhm, 10 pF). Their wells coupled their
  output CM, moved by vcmc, into vcmref (up to 3.4 V/V near 16 kHz), and the
  loop gain's phase rose by 200 degrees. In the filter those inputs sit on
  filter nodes. The bench now feeds them from a 10 kOhm source a side at half
  the bench supply. Seen in cmfb at tt and in scratch runs with the cells'
  inputs on a stiff source.
- **A single-stage error amplifier out of range at both ends.** With vcmc
  driving M5/M6 directly, vcmc had to move from 0.47 V at slow (0.57 V supply)
  to 0.14 V at fast, mostly because of the NMOS threshold's shift. At fast the output
  NMOS had 0.145 V across it (gds 1.0 uS against gm 3.0 uS), and the loop gain
  was 13 dB with the master 18 mV off. At slow it was 9 dB. Fixed by a second
  stage, a PMOS into an NMOS diode (M10) whose gate is vcmc, so that each cell's
  M5/M6 mirrors a current and vcmc follows the threshold. M3b was widened to
  W/L 28 for margin at slow. The loop gain is now 47 / 31 / 30 dB (tt / slow /
  fast), with the master within 2.1 mV. Seen in cmfb at tt, slow and fast, and
  in scratch runs of the two-stage amplifier's sizes.
- **A wide single-finger PMOS.** M11 drawn as one finger of 48u read a
  threshold of 0.50 V, against 0.35 V at 16u in the same op, and the slow corner
  got worse as it widened. Fixed by drawing M11 in fingers of 4u (w=96u ng=24).
  Seen in a scratch op of the error amplifier at tt.
- **A power-up check too short for the slow corner.** At slow the loop crosses
  over near 1-4 kHz and the sense strings are hundreds of MOhm, so a 400 us
  transient ended 12 mV away from the op. Fixed by a 1.5 ms transient, with
  which op and transient agree within 0.04 mV at every corner. Seen in cmfb at
  tt, slow and fast.
- **Vectors lost between analyses.** ngspice starts a new plot with each
  analysis, so a measure from the vbp search was gone when the next analysis
  used it. The values are now carried in control variables
  (set name = $&vector).
- **A master that ran to the rail at power-up.** The dominant-pole capacitor
  (9.6 pF) ran from e to vss, so with every node at 0 V it held e at 0 V while
  the supply ramped. M11 was fully on and vcmc at 0.55 V by the end of the ramp
  (startup bench). A slew back followed at the first stage's 0.1 uA a device,
  and vcmc was still 0.28 V (final 0.243) at 50 us at tt and 0.52 V at 60 us at
  slow. The following attempts were made with the gm cell's 100 fF feed-forward
  capacitors.

  1. The capacitor returned to vdd. e rises with the supply, M11 stays off and
     vcmc low during the ramp, and the input pair pulls e down fast once the
     bias starts, because its pull-down is not limited to its bias current.
     vcmc at tt was 0.259 V at 20 us in the filter, and pm_deg read 55.3 /
     122.5 / 54.2 (tt / slow / fast), below the 60 aim (startup and cmfb at
     tt, slow and fast).
  2. A complementary PMOS half as a pull-up for the slow corner (a PMOS pair at
     the master's outputs against two at vcmref, wells at vdd, W/L 1/16, NMOS
     mirror into e). It made no change at slow, where its devices carry about
     0.1 nA, and pm_deg was 45.9 at fast (startup and cmfb at tt, slow and
     fast). It was removed.
  3. 4 pF from vcmref to vss inside the cell, to stop the master's wells
     coupling its output into vcmref. pm_deg moved by +0.4 degrees and the
     settling was slower (cmfb at tt, slow and fast). It was removed.
  4. A series resistor with the capacitor (a zero near 410 kHz). 9.6 pF with
     40 kOhm gave pm_deg 76.7 / 123.9 / 71.9. Smaller capacitors with larger
     resistors crossed over higher, but at ff 0.57 V 70 C they raised a
     resonance near 70 kHz of the loops that share vbp and vcmref, to 36 dB with
     4.8 pF and 80 kOhm, whose phase passed 180 degrees. The bench then read
     pm_deg = 431, a continuous phase one turn off, and it now folds the phase
     and fails such a pass. Seen in cmfb at tt, slow and fast and at that
     crossing.

  With the gm cell's 250 fF capacitors that resonance is gone, and 4.8 pF with
  80 kOhm is kept. pm_deg reads 86.0 / 99.3 / 79.6 (80.9 at ff 0.57 V 70 C), and
  t_settle_us 16.1 / 41.4 / 16.9 against 51.3 / 35.7 / 32.6 for the first cut.
  Slow is not settled in either. Seen in cmfb and startup at tt, slow and
  fast, and in cmfb at four crossings. Row startup then stayed missed at slow
  because of the master gm's sense node (doc/blocks/gm.md); the power-up hold
  and the bias's loop zero met it later (17.5 us at slow in the whole run).
- **A filter CM ring hidden by a slow master.** With the gm cell's 100 fF
  feed-forward capacitors the filter's output CM swung 0.07-0.54 V (period
  15-20 us at tt and fast) once vcmc sat at its final value. It did so also with
  vcmc held by an ideal source (scratch copy of the startup run at tt), and with
  the first-cut master from about 75 us on (scratch 150 us copy). The first
  cut's slow vcmc had kept the ring out of the 60 us benches. Fixed in the gm
  cell, not in cmfb, by 250 fF feed-forward capacitors. startup and tran at tt
  and fast now hold the CM within about 1 mV.
- **A loop bench on a searched vbp.** The bench set vbp by a dc search of a
  replica pair, a stiff source, while the bias cell's vbp is a loop of its own.
  On that loop the first-cut master read 5 degrees less at tt and 14 less at
  fast (55.3 and 54.2 against 60.4 and 68.2). benches/cmfb.sp then instantiated
  the bias cell (code 4, trim pins through 10 kOhm, vcmref from the fixture's
  divider), with a 1 ms power-up check (slow's tail ended near 260-380 us).
  Section 2.5 gives the bench that replaced it. Seen in cmfb at tt, slow and
  fast.

### 2.2 Second cut

- **Node A of biquad1 could not hold its cells.** The 20u/5u input device's
  gate-bulk capacitance is 250 fF (85 fF for 16u/2u, scratch AC run). With two
  damping cells node A carried about 2.0 pF on the schematic, against the
  2.17 pF that Q 0.541 allows, and extracted it read about 1.7 times that (fo1
  0.696 MHz and q1 0.652 at code 4, design_biquad at tt with the drawn block).
  Fixed by one damping cell and an rppd damping resistor, so that node A
  carries three outputs and two inputs and C1 can be larger for the same Q.
- **A scaled input cell that ran the output into its headroom.** biquad2's Gm1
  at 1.15 gmb (a generated copy of gm with every width scaled) lifted the DC
  gain by 1.2 dB, which fixed slow's DC gain. The output then swung 15% more,
  and THD at tt went from 0.17% to 0.96% (thd at tt with and without the scaled
  cell, and with the copy at 1.0, which read 0.17%). No fix was kept. The
  scaled cell was removed, and slow's DC gain stays open.
- **A bias that overshot released the hold early.** The hold's delay comes from
  a PMOS at vbp. While the first second-cut bias took vbp to 0 V after its
  start-up kick, xdp carried tens of times its current and released sn 2-3 us
  after the start, with the outputs' CM still 100-200 mV high (startup at slow,
  traced by hand). Fixed by the bias's current-limited start-up (section 3.2,
  "A hard start-up kick") and xdp at 0.3u/10u, so that the release comes about
  5 us after vbp settles.
- **A hold of NMOS switches alone.** At power-up the outputs' CM reaches the
  rail, and an NMOS switch with its gate at vdd passes nothing there. Fixed by
  transmission gates, with the PMOS halves gated by the delay node.
- **A master buffer with an offset.** The copy of vcmref for the master's wells
  was a W/L 4 mirror-loaded pair whose diode sat 60 mV from the output, and the
  copy came out 2.0 mV low (scratch op of the cmfb bench at tt). The slaves' CM
  followed it by about 1.5 mV a mV. Fixed by W/L 16 loads, which leave 0.23 mV at
  tt, with the slaves' CM within 0.66 mV at every corner (cmfb).
- **A loop that slewed at slow.** The error amplifier's capacitor to vdd held e
  near vdd through the ramp. After the bias started, e had to fall by 0.3 V at
  the first stage's few nA at ss 0 C (2 mV/us), and vcmc came back over 30 us.
  Fixed by splitting the capacitor, half to vdd and half to vss. startup at
  slow with the first second-cut bias was then within 2% from 22.7 us, where the
  capacitor all to vdd left the output CM 10-45 mV off through the whole 60 us
  run.
- **Smaller feed-forward capacitors.** 100 fF in place of 150 fF, to save node
  capacitance, let the filter's output CM wander by 9.5 mV at tt and 19 mV at
  fast (tran). The capacitors were kept at 150 fF.
- **A wire load that LVS read as an ideal element.** The cparasitic wire loads
  in gm.spice and biquad1.spice made biquad1's LVS fail ("the schematic holds
  ideal elements"). Fixed by taking the wire loads out of the cells. biquad2 and
  the master carry their cells' output wire loads, and biquad1 is simulated
  extracted.
- **A hold that did not hold at slow.** The hold's 2u/0.13u gates see about
  0.27 V of gate drive at ss 0 C 0.57 V (h at vdd, sn near 0.28 V). Through the
  hold the outputs' CM stood 90 mV high, and after it the CM came back on the
  strings with a time constant of some 30-40 us. The input wells then moved the
  whole filter's current by 7% over 150 us, and start-up read 37.8 us. Fixed by
  16u gates, drawn as one finger because the script's Metal2 drops do not fit
  between the fingers of a 0.13u device (64-128 M2.b errors with two or four).
  Start-up at slow then read 27.0 us, and the CM error at the end of the run
  2.9 mV against 38 mV. Seen in startup at slow, traced in a copy with the sense
  and hold nodes saved.
- **Longer loads that made the filter's CM oscillate.** M3b at 256u/2u halved
  the loss at slow (0.104 to 0.044 gmb) but put four times the gate area on sn,
  so the feed-forward capacitors' 150 fF moved sn by a quarter of what they had.
  At tt the biquads' CM loop oscillated after power-up (+/-170 mV, period some
  40 us). No fix was kept. 300 fF feed-forward capacitors stopped it, but
  biquad1's node A has no MIM left to pay for them (doc/blocks/gm.md, section 4,
  attempt 4). Seen in ac at tt.
- **A DC gain fix that broke THD.** A cancelling pair on biquad2's node B
  centred the DC gain (+0.79 / -1.14 / +0.38 dB). It lifts tt's gain as much as
  slow's, and its DC current lifted the outputs' CM, so THD at tt read 2.31%, and
  0.61% with the current sunk again. No fix was kept (doc/blocks/gm.md,
  section 4, attempt 5). Seen in ac and thd at tt.
- **THD at fast 70 C, 0.57 V over its limit (1.76%).** The outputs' swing takes
  the input devices' drains towards triode and M3b into triode at the negative
  peaks, which gives a cubic term of 0.50% of the cell's signal current at
  +/-77 mV. Lower-inversion inputs (24u/4u, 28u/4u) cut the term to 0.28% and
  0.19% and the filter's THD to 1.59% and 0.75%. With 28u/4u, however, the
  cells' G_cm/gmb fell to 1.34 and the filter's CM oscillated under the tone at
  tt (row thd 1.90%), and half the sense string settled it in biquad2 alone. No
  fix is kept yet. The third change needs the trim's reach and the bias's
  start-up set again (doc/blocks/gm.md, section 6). Seen in thd at fast 0.57 V,
  tt, fast and slow 0.57 V, and in scratch cell runs.

### 2.3 Third-cut study

- **Loads' gates shifted through the sense strings.** The master's current drawn from each
  cell's sense node through its own strings moved the loads' gates 25-244 mV below the
  outputs' CM, and the CM step settled in 2-14 us at tt and fast. The short loads that
  fit the gate window lost 0.18-0.26 gmb with 25 mV of rppd under them, the noise rose by
  up to 24%, the strings left a 60 us tail at slow, and the shift's current source kept
  84-89 mV at fast. At 0.57 V the loads' need (0.06-0.22 V) spans more than the window
  between the source's headroom and the sense node. Not taken (doc/blocks/gm.md,
  section 7). Seen in design_study at tt, slow and fast.
- **Loads on the master's line with a bulk-driven sense.** The sense pair doubled the
  cell's current and its noise, its HD3 read 1.7-127% with the outputs swung, and the
  CM step grew at fast. Not taken. Seen in design_study at tt, slow and fast.
- **Short corrected loads against the CM ring.** M3b/M4b at 64u/0.5u with 300 fF
  feed-forward capacitors cut the CM step's peak at tt from 6.2 to 2.5 times its final
  value, but at slow, where M5 keeps under 60 mV, the loss rose to 0.395 gmb. Not taken.
  Seen in a scratch copy of design_study at tt, slow and fast.

### 2.4 THD at 70 C and the low supply

- **THD over 1% at 70 C and 0.57 V on every process.** The thd bench held the
  three corners and fast at 70 C, 0.57 V only, so tt and slow at 70 C, 0.57 V
  (1.38% and 1.53%) and fast at 70 C, 0.6 V (1.45%) were run by no bench. The
  THD grows faster than the square of the amplitude (tt, 70 C, 0.57 V: 0.26% at
  0.2 Vpp and 0.67% at 0.3 Vpp in scratch copies of thd, 1.38% at 0.4 Vpp): it is the outputs' swing term of section 2.2,
  whose input drains and M3b lose their saturation margin as kT/q grows. Rows
  thd_typical_low_supply, thd_slow_hot and thd_fast_mid_supply now hold the
  three points. No fix is kept. Seen in thd at those points, extracted.
- **Lower-inversion inputs that lost row thd at tt (attempt 1).** Inputs 28u/4u
  (W/L 7) with every PMOS on vbp scaled to keep its ratio (bias replicas 35u/10u,
  string sources 17.5u/20u, M7/M8 1.12u/4u, xdp, the master's xr) and M3b/M4b
  at 64u/1u met every hot point (0.75 / 0.72 / 0.83 / 0.83% at tt 70 C 0.57 V,
  slow 70 C 0.57 V, fast 0.6 V, fast 0.57 V; fast corner 0.86%), but row thd at
  tt read 1.21%: third harmonic, with the outputs' CM 24 mV high under the tone
  and 6.0 mV of it at twice the tone. The pair's curvature grows as its
  inversion level falls, so each cell puts more CM current at 2f on its outputs,
  and that CM moves the next cells' gmb. Seen in thd at tt, extracted.
- **The same inputs with 128u/1u loads, whose CM oscillated (attempt 2).** THD
  met every point: 0.59 / 0.44 / 0.55% at the corners and 0.71 / 0.32 / 0.75 /
  0.91% at the four hot points, though its tt run held the output's fundamental
  at 0.172 V peak (0.20 V in the other runs at tt) with 3.5 mV of CM at the tone. The cells' loss fell to 0.011 / 0.043 / 0.030
  gmb and their current to 7.9 uA (from 10.9 uA). But G_cm/gmb fell to 1.31 at
  tt, and after the hold's release the filter's CM went into a relaxation
  oscillation at tt (every node pair between 0.15 and 0.49 V, nodes A against
  nodes B, period about 22 us, both sections). The wider replicas also made the
  bias loop ring at slow (vbp 0.088 V at 12 us against 0.1315 V final), which
  settled in 31.8 us. Not kept. Seen in startup at tt (extracted) and slow (sch),
  thd at seven points (extracted), design_gm.
- **Damping attempt 2's CM loop cost row thd at tt (attempt 3).** Each change
  that damped the CM loop raised the 2f CM and the THD at tt: half the sense
  string, 2.19% (1.25% third harmonic, and 1.79% second harmonic from the
  extraction's vdd junction, ext_vdd_junction, which landed on biquad1's outn in
  that layout); biquad1's feed-forward capacitors at 436 fF, 1.35% (start-up
  27.5 us, outputs settled 32.1 us); at 254 fF, 1.33% (26.0 us, 47.1 us); 436 fF
  on every cell and the master, 1.42% (bias at slow 30.2 us). The corrected
  loads' gates behind two more string devices (0.15u/50u, gate vdd), away from
  the feed-forward node, left the outputs' CM 63-66 mV low at 50-60 us at tt and
  slow. 24u/4u inputs read 1.68% (64u/1u loads) and 2.06%
  (128u/1u loads, the CM 33 mV high at 50-60 us in startup) at tt, each with the
  junction on biquad1's outp. 64u/0.5u loads raised the loss at slow to 0.156
  gmb. Not kept. Seen in thd and startup at tt, extracted, and design_gm.
- **Smaller corrected loads with the present inputs.** M3b/M4b at 64u/1u raise
  M3b's Vgs, and so its Vds, by about 17 mV. THD read 1.29 / 1.52% at tt / slow,
  70 C, 0.57 V, and 1.39 / 1.05% at fast 0.57 / 0.6 V, against 1.38 / 1.53 /
  1.83 / 1.45%; row thd at tt rose to 0.58%, and the loss at slow to 0.174 gmb
  (M5 keeps less under M3b). Not kept. Seen in thd at five points, extracted,
  and design_gm at slow.
- **What the attempts leave.** A lower inversion level takes the swing term out
  but raises gmb per unit current: the loads' G_cm/gmb falls, and the bulk
  drive's curvature, which makes CM at 2f and turns it into third harmonic in
  the next cells, rises. The filter needs a CM sense that holds G_cm at high
  frequency without the loads' gate capacitance, and a bias loop set again for
  the wider replicas, before these rows can be met.
- **THD over 1% in mismatch samples at tt and fast.** Row thd holds the circuit
  without mismatch. In 16 fixed-seed samples at each corner's own point, 2 at tt
  and 10 at fast read over 1% (at most 1.21% and 1.64%). A sample's output
  offset unbalances the pseudo-differential halves, and the second harmonic grows
  with it: 1.38% in the fast sample with 30 mV of offset, against 0.16% without
  mismatch. No fix is run yet (signoff/pending, thd_mismatch). Seen in a scratch
  copy of thd with a 16-sample row, extracted.
- **Row thd at slow read during a tail.** Under the tone at slow, once the
  power-up hold releases some 20 us after the ramp starts, biquad2's sense nodes
  settle on their strings alone, hundreds of MOhm at ss 0 C, and fall: by 108 us
  x1's sn is 8.6 mV lower, the outputs' CM 11 mV higher and node A's 7 mV lower
  than at 25 us. Without the tone they stay (startup). The fundamental falls
  1.0 dB from 25 to 300 us, and THD reads 0.59% at 25 us, 0.85% at 70 us and
  0.72% at 300 us. Row thd reads 40-70 us after the ramp starts, so its figure
  follows the start-up's timing: 0.65% with vcmref from 1 MOhm and 0.81% from
  100 kOhm, both 0.72% at 300 us. No fix is run yet (signoff/pending, thd_settling_slow). Seen in
  scratch copies of thd at slow run to 310 us, extracted.

### 2.5 The master's phase margin inside the filter

- **A loop bench that left out the filter.** benches/cmfb.sp opened the loop
  at the master's vcmc pin and loaded vcmc with eight stand-in gm cells on 1 pF
  a side, apart from the filter. In the filter, the sections' output CM reaches
  vbp through the input devices' gate-drain capacitance, and vbp carries it
  into the master's inputs, a path that opposes the master's own. Bench cmfb
  now builds the whole filter as cells/lpf.spice wires it, at each corner's
  trim code, and opens the loop at M11's gate (pin g of cmfb_ea), which every
  path back to vcmc passes, by voltage and current injection. On the cut
  before this one it read 49.4 deg at fast (0.66 V, 70 C), 53.8 deg at fast
  27 C and 55.0 deg at tt 70 C 0.66 V, against 56.0 deg from the old bench at
  fast. Rows cmfb_pm_fast_27c and cmfb_pm_slow_high_supply hold two more
  crossings. The first cut of the bench stopped on the planted
  swapped-input fault: the latched filter failed the trim search, so no number
  was printed. Where the search fails, the bench now reads the loop at code 4,
  and a loop gain under 1 or of the positive-feedback sign prints
  pm_deg = -180 (DR7). Seen in cmfb at 27 points (three corners, 0.57 / 0.6 /
  0.66 V, 0 / 27 / 70 C), biquad1 extracted.
- **Filtering the master's vbp (attempt 1).** vbp through an rppd into the
  master's gates, so that the cells' CM stays out of the master within the
  loop's band. 500 kOhm read 61.9 deg at fast and at least 57.1 deg over the 27
  points, but the master's lag at power-up moved start-up at slow 70 C 0.57 V to
  20.24 us (19.40 us before) and on the power cycle's second ramp to 26.07 us
  (24.73 us). 250 kOhm read 59.1 deg at fast with 19.72 us and 25.66 us, and
  125 kOhm 54.4 deg at fast with 19.55 us. Not kept. Seen in cmfb and startup
  (scratch copies, biquad1 extracted).
- **A larger zero resistor alone (attempt 2).** xrz at 160 kOhm read 64.3 deg
  at fast, but the first stage's gain above the zero doubled, and the crossover
  at fast 0 C rose to 904 kHz, where the loop's higher poles left 43.4 deg at
  0.57 V. Not kept. Seen in cmfb at 27 points.
- **A larger zero with a larger capacitor (attempt 3).** xrz at 120 kOhm with
  xcc and xcc2 at 45.6u (1.3 times) read at least 59.5 deg over the 27 points,
  and at 42.9u at least 57.3 deg. Start-up at slow 0 C 0.66 V read 20.63 and
  20.35 us (19.69 us before): there the filter's current runs along its 2% bound
  from 19 to 21 us, and the small change in the outputs' CM recovery moved the
  crossing by about 1 us. Not kept.
  Seen in cmfb at 27 points and startup at slow.
- **Kept: xrz at 120 kOhm (1u/470u), xcc and xcc2 unchanged.** The zero moves
  from about 410 to 270 kHz. Over the 27 points the margin is at least 54.4 deg
  (fast 0 C 0.57 V, 57.8 deg before), 59.4 deg at fast, 66.7 deg at slow 0 C
  0.66 V. Start-up at slow reads 18.63 / 18.14 / 17.59 / 19.14 / 19.44 us at the
  corner, 27 C, 70 C 0.6 V, 0 C 0.66 V and 70 C 0.57 V, and 24.47 us on the second
  ramp (scratch copies). The whole run reads cmfb_pm 68.7 / 90.7 / 59.4 deg, 62.4 at
  fast 0.57 V, 62.2 at fast 27 C and 66.7 at slow 0.66 V, and start-up 14.7 / 18.6 /
  15.7 us. Row thd at slow moves from 0.57 to 0.65% (tt 0.40 to 0.38%), and the THD
  misses at 70 C by at most 0.014 points. Twice the tone (660 kHz) lies above the zero,
  where the loop's gain rose by half; no run has separated that from other causes.
  Seen in the whole run, biquad1 extracted.
- **A power-up in the ac deck that stopped on a time step.** With the new zero the
  ac deck's power-up at tt stopped 9.1 us into the ramp ("timestep too small" at
  vcmref_div) with 0.5 us steps, and row dc_gain lost its tt value. The command
  benches repeat such a run with 0.1 us steps; a deck runs once, so ac.sp now takes
  the fine steps. Seen in the whole run (ac at tt).

## 3 The constant-gmb bias

### 3.1 First cut

- **Resistors that were not rppd.** The string's rppd instances were written
  with an `r` prefix (`rsa7 vcb a7 vss rppd w=1u l=...`). rppd is a subcircuit,
  and ngspice read the lines as plain resistors without an error, so the first
  loop ran on wrong resistances. This was found when a bench copy of the string
  with the same lines stopped with "unknown parameter (rppd)". Fixed by writing
  every rppd as an `x` instance. Seen in design_bias at tt.
- **A trim tap that did not exist.** The string's ends were named top and bot,
  while both trim trees selected taps a0 and b0 at code 0. The wells floated at
  code 0, the replicas saw equal wells, and the loop ran away to vbp = 0.05 V
  (gmb 41 uS). Fixed by naming the string's ends a0 and b0. Seen in design_bias
  at tt over the eight codes.
- **Start-up markers that never reached the run.** The start-up branch was
  fenced by comment lines for the bench copy to drop, but signoff's cells.spice
  keeps no comments, so the copy without start-up changed nothing (and the
  loop-cut copy moved the start-up device too). The start-up devices are now the
  ones named xsu*, and benches/bias_copy.py exits non-zero when its change
  touches nothing.
- **A cut start-up branch that still started.** From uic at 0 V, vbp starts at
  0 V and every PMOS at vbp is on as the supply ramps, so the cell started
  without its start-up branch. Fixed by a 2 pF MIM from vdd to vbp, which makes
  vbp follow the ramp and also holds the input devices' |Vgs| through supply
  steps. Without its start-up branch the cell now stays near zero current at
  slow (t_settle 60 us) and starts late at tt (59 us). At fast, leakage still
  starts it in 19 us, so the zero-current state is not held there (open,
  doc/blocks/bias.md).
- **The buffer's offset was the string's current difference.** The copy of
  vcmref (vcb) absorbs the difference between the string's top current
  (xms_top, drain at vcb + 0.1 V) and its bottom sink (mirrored from xms_ref,
  whose drain sat on the ns diode at 0.12-0.25 V). The channel-length modulation
  between the two gave 5-10% of Is, which over the buffer's gm put vcb 4-13 mV
  off vcmref, and gmb moves about 0.4% per mV. Partly fixed by xms at l=8u and
  280 kOhm of rppd above the ns diode, so that xms_ref's drain sits near the
  string top. The offset is now -4.5 to +2 mV over the corners. Seen in
  design_bias at tt, slow and fast and at the four supply and temperature points
  of tt.
- **A slow loop failed start-up.** vbp's mirrors at a quarter of IA gave a
  49 kHz unity-gain frequency with the 6 pF load, and the current took 32 us to
  come within 2%. Fixed by mirrors at half of IA (ugf 64-85 kHz, phase margin
  82-92 degrees), with which the current settles in 16-19 us. Seen in bias and
  design_bias at every corner.
- **A mismatch run that measured its probes.** gmb was read from two probe
  devices 2 mV apart on the well, and under mismatch their own threshold
  difference read as gmb from -23 to 49 uS. The probes and the load devices now
  carry mm_ok=0, since they stand for nominal input devices, so a sample shows
  the bias cell's share alone. Seen in design_bias_mc at slow, 0.57 V,
  40 samples.

### 3.2 Second cut

- **A single string source lost current at the upper codes.** The string
  source at the top end reached vcb + 0.83 dV at code 7, and Is fell 11% from
  code 4 to code 7, so the steps at codes 5-7 read 8.2-11% on the cutoff. Fixed
  by one source and one sink a code on that code's taps, with steps of 7.2-7.5%
  at every corner (design_bias).
- **Gate-switched NMOS sinks leaked 10% of Is at fast.** Fixed by switching the
  sinks at their sources.
- **W/L 20 mirror diodes were not saturated at fast (77 mV).** Fixed by W/L 1
  units.
- **The start-up and the keeper balanced at low current in the DC solution**
  (cmfb at slow, vbp 0.185 V, 1.7 uA). Fixed by switching both from one signal.
- **A weaker detector pull-up let the cell with its start-up branch cut start
  alone at fast.** Fixed by a latching pull-up and a smaller pull-down.
- **A 0.3 uA buffer tail gave 1.5 mV sigma on vcb.** Fixed by a 1.2 uA tail.
- **A hard start-up kick.** g1 and vbp were pulled to 0 V before the late
  release, which gave a 2.4-2.9 times overshoot of the filter's supply current.
  Fixed by current-limited pulls. The peak is now 1.0-1.1 times the final
  current.
- **A latch at full current after a hard start, an output stage without
  headroom near vbp = 0, a follower whose sink rose as vbp fell, and a bias_pm
  of 24 deg at slow.** These were fixed in turn by the reference copy's drain,
  no PMOS degeneration, a separate bounded sink and a larger g1 capacitor
  (doc/blocks/bias.md).
- **Geometric taps gave cutoff steps over 8%.** The taps stepped gmb by
  7.2-7.5%, but the cutoff moved by 10.8-13.9% a step (row trim_step, whole
  run). biquad1's rppd damping (2/Rd about 1.6 gmb at code 4) does not follow
  the code, so Q1 falls at the low codes and rises at the high ones, and the
  cutoff goes as about gmb^1.2 at slow and gmb^1.6 at fast. A lossless model of
  the two sections with that damping gives 11.7-9.4% a step at tt, against
  12.4-8.9% read. Fixed by placing the taps from the three corners' searched
  cutoffs so that the steepest corner steps 7.7% (cells/bias.spice). trim_step
  reads 7.69 / 7.21% at fast / tt (cutoff, extracted biquad1). The cure in the
  circuit, damping that follows gmb, needs about two more cells' worth of gm on
  node A and is not built.
- **Larger replicas that slowed the start-up.** Full-size replicas with the
  core doubled, or replicas at 20u/10u alone, cut the bias's gmb mismatch to
  1.39% and 1.41%. At slow, though, the filter's supply current then settled at
  35.8 us and 34.0 us against 26.4 us (with the first it overshot by 18% against
  6.5%), and bias_pm fell by 3-4 deg. A larger g1 capacitor restored the margin
  but not the settling. The cause was not traced (doc/blocks/bias.md,
  section 4). No fix was kept then. Seen in design_bias_mc, startup and bias at
  slow.
- **A start-up held by the loop's tail at fast 0.57 V and by windup at slow.**
  At fast 0.57 V the detector released with the current at 42% of final, and
  the loop, crossing over at 57 kHz, closed the rest with a 2.5 us time constant
  (23.9 us). At slow the release came before the PMOS mirror conducted, xnao
  alone pulled g1 past its value, and vbp undershot by 7 mV (26.4 us). Fixed by
  changing g1's MIM from 4.1 to 2.4 pF in series with a 0.5u/160u rhigh, a zero
  by the 77-116 kHz crossover, which also let the 20u/10u replicas in. Start-up
  then read 17.1 / 17.5 / 15.1 us and 16.9 us at fast 0.57 V, bias_pm 67-69 deg
  and bias_mismatch 1.45%. 2.4 pF alone overshot by 38% at slow, and 0.5u/300u
  kept the detector from engaging at fast 0.57 V (doc/blocks/bias.md,
  section 7). Seen in startup, bias and design_bias at tt, slow and fast, and in
  design_bias_mc at slow.

### 3.3 Loop zero in rppd and MOS

- **An rppd alone as the loop zero.** The rhigh's sheet spread had raised the zero about
  1.33 times at slow and lowered it to about 0.7 times at fast, and an rppd moves only
  10%. With 0.5u/1020u, pm_deg read 66.1 at slow (69.1 with the rhigh) and start-up
  19.3 us there. Fixed by an NMOS with its gate at vdd, in weak inversion, beside the
  rppd. Seen in scratch copies of bias and startup.
- **An NMOS resistor in series with the zero.** On the supply ramp g1 sits at vdd and the
  NMOS is off, so g1 was cut off from xcg and start-up at tt read 23.0 us. Fixed by a
  PMOS with its gate at vss in parallel. Seen in a scratch copy of startup.
- **rppd over the substrate in the zero.** Their 0.1 fF/um to vss made a divider with
  xcg, gz lagged vdd on the ramp, and at fast 0.57 V the detector never engaged (23.2 us).
  Fixed by the rppd's third terminal at vdd, drawn over an n-well. Seen in a scratch copy
  of startup at fast 0.57 V.
- **A zero that followed the trim code.** With rppd in series with the MOS pair alone,
  the weak-inversion NMOS moved about 2.3 times over the 25 mV of g1 between codes, and
  at slow code 0 pm_deg fell to 55.1 (66.7 with the rhigh). Fixed by a second rppd in
  parallel with the MOS pair. Seen in a scratch copy of bias at code 0.

### 3.4 Start-up at slow over supply and temperature, and after a power cycle

- **A hold that did not re-arm after a power cycle.** Through 20 us at 0 V the gm
  cells' delay node dn kept 0.29 V, where xdp's drain junction to its well stops
  conducting. On the second ramp h stayed low, the sense nodes were not tied to the
  outputs, and the outputs' CM crept back on the sense strings: row
  startup_power_cycle read 38.0 us at the slow corner. An NMOS diode from dn to vdd
  (8u/0.13u) took dn to 0.19 V, but its leakage with the supply up charged dn at fast
  70 C, the hold released 2.5 us early and the filter's CM rang. Fixed by xdr, a PMOS
  from dn to vss with its gate at vdd, which conducts only while dn is above vdd. dn
  then keeps 0.17 V and the hold arms again, and the row reads 24.7 us (whole run). It
  still misses: the bias's detector latch keeps charge too (kb about 0.15 V), the bias
  settles some 2 us later than at the first ramp, and the hold, starting from 0.17 V,
  releases some 5 us early. Attempts on the miss, besides the NMOS diode: xdr at
  64u/0.13u took dn to 0.14 V and gained 0.3 us; xdn at half width read 24.1 us with
  the previous cut's follower sink, and the filter's CM rang at fast (section 3.4, the
  last entry, attempt 2). Seen in startup_cycle at slow.
- **A bias loop whose crossover followed the supply.** The follower's sink current
  came from a 1u/10u PMOS with its gate at 0 V, 2.2 times larger at 0.66 V than at
  0.57 V at slow 0 C. The follower's pole followed it, and so did the zero, whose
  weak-inversion NMOS has vdd - g1 across it: at slow 0 C 0.66 V the zero read
  808 kOhm (725 kOhm at 0.57 V), the loop crossed over at 199 kHz with 47.5 deg (bias
  bench, against 75 kHz and 70.2 deg at 0.57 V), and vbp rang at 330 kHz after
  power-up (27.2 us). At 70 C the loop crossed over at 54 kHz, and the current came up
  from 65% of its final value with a time constant of some 3 us (22.6 us at slow 70 C
  0.57 V, 20.3 us at 0.6 V). Fixed by an rppd source for that current (xrf,
  0.5u/2300u, vdd - Vgs(xfd) across it), xrzr2 at 0.5u/600u and xcg at 2.0 pF: over
  the 27 crossings of the three processes bias_pm reads 51.7-70.0 deg and the
  crossover 72-161 kHz (bias bench, scratch sweep), and bias_mismatch 1.41%
  (design_bias_mc at slow). Seen in bias and startup at slow.
- **A hold released before the master had settled.** At 0.66 V vcmc stood 30-40 mV
  over its final value for some 5 us after the bias started, the hold's
  diode-connected loads held the outputs' CM 50 mV under vcmref, and the hold released
  at 17 us with the sense nodes there. The CM came back on the strings over some
  20 us, and the filter's current with it (25.4 us at slow 0 C 0.66 V and 21.9 us at
  tt 0 C 0.66 V with xrzr2 at 600u, scratch, biquad1 schematic). Fixed by xdp at
  0.3u/15u, which releases the hold some 5 us later. dn then crossed the inverter's
  threshold more slowly, and the inverter (0.5u/0.5u, 1u/0.5u) drew 1.25 uA a cell for
  some 2 us, 8% of the filter's current at fast (19.5 us at fast). Fixed by a weak
  inverter (0.15u/8u, 1u/2u, 0.17 uA at most), whose threshold also sits above dn's
  leftover after a power cycle. Seen in startup at slow, tt and fast.
- **A late release at 0.66 V.** With the fixes above, start-up at slow 0 C 0.66 V read
  21.1 us: the detector, whose pull-ups conduct more as the supply rises, released
  late, and the bias's current overshot to 1.3 times its final value, since xnao pulls
  g1 down as soon as IA flows while IB's share reaches g1 only through xnbo, pd and
  xpd2. Fixed by the detector's pull-down xdn at 3u/2u (W/L 1.5): 19.7 us there, and
  19.3 us at the slow corner (whole run). Attempts not kept, each run at the slow
  crossings, tt and fast (scratch copies of startup, biquad1 schematic or extracted):
  1. A fixed zero (rppd, 200-500 kOhm) with four to eight times the follower's current
     and xcg at 1.3-1.6 pF. bias_pm read 59-77 deg and the crossover 77-195 kHz, but
     start-up read 25.3 us at the slow corner (the current overshot to 1.9 times its
     final value) and 29.3-29.7 us at fast, where the hold released early and the
     filter's CM rang. With the previous cut's follower sink and a fixed 500 kOhm zero
     it read 19.7 us at the slow corner, 22.1 us at slow 70 C 0.57 V and 25.0 us at
     slow 0 C 0.66 V.
  2. xdn at half width, with the previous cut's follower sink: it released later,
     15.3 us at slow 27 C 0.57 V and 21.4 us at slow 70 C 0.57 V, but 27.3 us at slow
     0 C 0.66 V and 26.4-28.3 us at fast (CM ring).
  3. A second start-up pull on gz (0.15u/14u or 0.3u/14u), or a switch across the zero
     while sd is high with xsu2 two or four times stronger: 25.3-28.1 us at slow 0 C
     0.66 V and 21.8-23.1 us at the slow corner. A PMOS mirror at half size (40u/5u)
     lifted bias_pm by 7-14 deg but read bias_mismatch 1.65% against 1.5%.

## 4 The layout of biquad1

- **Errors of the layout script.** The errors were a guard ring against the
  gate (pSD.i, pSD.j), narrow sense devices (M1.d, M1.b), vias refused in user units,
  off-grid label points (M1.b, M2.a), isolated Via4 pads (M4.d), a rotated rppd
  ring via (M1.d), gate contacts assumed at both ends (M1.d, M2.b, V1.b) and an
  upward gate wire against a down-going one (M2.b). Each was fixed in
  layout/biquad1.tcl, which now stops on the last kind
  (doc/blocks/biquad1_layout.md).
- **First routing loaded node A.** One track per net across the whole block put
  327 fF on ap and moved fo at code 4 from 1.008 to 0.693 MHz (extracted).
  Partly fixed by spines in each tile, a separate bus channel and the ports'
  rows nearest the bus.
- **Unit ratio.** C2/C1 had no even split within 0.5%. Fixed by a fitted unit
  size.
- **biquad1's pole over its limit at slow.** The MIMs were fitted on the
  schematic, and the extracted section stands at 1.027 MHz at tt, code 4. At
  slow the search takes code 5 (1.006 MHz at 27 C, 0.6 V), and the cells' loss
  at 0 C, 0.57 V raises the pole by 10.3% to 1.110 MHz. No fix was kept. MIMs
  centred on the extracted layout (10.905 and 9.955 um square a side) read
  1.007 / 1.086 / 0.965 MHz, but the filter's cutoff fell to 0.904 MHz at fast
  70 C, 0.57 V, and lv_yield at slow 70 C to 37 of 40 in the whole run. One step
  larger (12.17 and 10.54 um) took that cutoff to 0.897 MHz
  (doc/blocks/biquad1_layout.md, section 7). Seen in the signoff run of both
  configurations and in cutoff at tt, slow and fast.

- **A new device that moved the vdd junction artefact onto a section output.** The
  extraction gives the whole vdd p-diffusion of biquad1 (about 280 um2, 3 mm of edge)
  to one input dummy, whose well is a signal node (signoff/pending,
  ext_vdd_junction). With the hold's xdr drawn at the end of its row, that dummy sat
  in x4's wells, on biquad1's outn: in the whole run THD at tt read 1.59% against
  0.38%, the cutoff at code 4 fell by about 8% at tt, and trim_step read 9.4%. Fixed
  by drawing xdr beside CD, where the diffusion goes to a dummy in x1's wells, on
  inp, as before; at seven other places in its row it went to ap or outn. Seen in the
  whole signoff run and in `signoff extract`.

## 5 The model and its bench (model/, benches/model.py)

- **The cell probe's sources pulled vcmref.** The probe holds one gm cell's
  wells and outputs at vcmref plus a swept difference through voltage-controlled
  sources, whose negative terminals were first on the vcmref pin itself. Their
  currents then ran through the bench's 1 MOhm divider, and vbp moved 32.8 mV
  over the input sweep at tt. The sources now return through a unity copy of
  vcmref, and every probe point's vbp and vcmc must lie within 2 mV of the
  filter's own power-up or the bench fails. Seen in model at tt.
- **Node admittances that fit only near the cutoff.** Each section's node
  capacitance and conductance were first read from the in-situ AC as
  gmb (vin - vB) / vA - gmb - 3 go and gmb vA / vB - go. The apparent C1 of
  biquad1 moved from 3.7 pF at 30 kHz to 2.7 pF at 1 MHz, because the cells'
  own transconductance in situ differs slightly from the probe's, and the model's
  cutoff read 1.5% low at tt. A second-order fit of each section's output alone
  moved with its band (Q2 1.21 to 1.32), because each cell's transconductance
  lags by about 4.5 ns (a phase of 1.6 degrees at 1 MHz). Fixed by a cell lag
  measured in the probe's own AC run and a least-squares fit of both node
  responses in the model's own equations, with node A weighted 0.1. The error
  is then 0.2-0.4% whichever band from 20-100 kHz to 1.5-3 MHz is fitted. Seen
  in model at tt and a scratch fit of its raw file.
- **Forward Euler raised the model's cutoff.** With the nodes and the cell lag
  integrated by forward Euler, the model's cutoff read 1.2% above its own
  equations at a 0.95 ns step and 0.6% at 0.47 ns. The nodes and the lag now
  take a second-order Adams-Bashforth step, which reads within 0.002% at
  0.95 ns. Guarded by tests/test_model.py.
- **The gm cell at half width does not run the filter.** The planted fault
  first chosen for the model was the gm cell's input devices at half width.
  biquad1 is simulated from its drawn layout, so the patch reaches only the
  schematic cells (biquad2 and the master). The master then runs at half
  current and sets vcmc for that, and biquad1's full-width cells sit 83 mV above
  vcmref (node A) and 69 mV (node B) at tt. Every trim search refuses such a
  filter, so the fault ended the model bench with an error instead of a figure.
  The planted slip is now the bias's replica pair drawn at the input devices'
  full width, which halves every cell's current, drawn cells included: the
  transistors' cutoff reads 0.481 / 0.498 / 0.445 MHz at tt / slow / fast (code
  7) and the model's 0.480 / 0.498 / 0.443 MHz in the whole run's fault run. The
  half-width case was seen in model at tt on a scratch copy with its patch
  applied.

## 6 Measurement code (meas/)

- **Cutoff off by 0.5 % on a coarse grid.** The -3 dB point was first
  interpolated linearly in dB against log f. On a Butterworth response sampled
  20 points a decade, cutoffs between grid points (0.917 and 1.23 MHz) read up
  to 0.48 % low (2.6 % at 10 a decade). Fixed by a cubic through the four
  nearest points and bisection inside the bracketing interval, which is within
  0.03 % at 20 a decade and 0.51 % at 10. Seen in a numpy check of analytic
  responses, then in test_ac.py.
- **spicelib reads too much as good.** spicelib 1.6.4 silently reads a binary
  file whose header gives fewer points than its data block holds as the first
  points. Its get_axis() also raised "This RAW file does not have an axis" on
  ngspice binary AC files. meas/raw.py now checks the header and the exact size
  of the data block itself before spicelib parses it, and takes the scale as the
  first variable by name. Guarded by tests/cases/bugs/raw_unchecked.patch.
- **Damaged-file cases that damaged nothing.** Two cases of test_raw.py replaced
  header text that was not in the file (the variable count, counted without the
  scale, and the ascii point index, written with a leading space), so they
  tested an intact file. One of them passed read() and showed it. The cases are
  now built from the file's own counts, and each asserts that it changed the
  file.

## 7 Runs

Each entry names the run that showed the failure. Every run named here is in
ngspice with the kit's models, through
`signoff sim signoff/lpf.toml BENCH --corner C`, on the schematic unless it says
extracted. "Scratch" marks a copy run by hand and not kept.
