# Design failures: the transconductor (gm) and the master CMFB (cmfb)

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
