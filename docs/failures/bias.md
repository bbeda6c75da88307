# Design failures: the constant-gmb bias (bias)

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
