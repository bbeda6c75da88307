# gm and cmfb: the transconductor and the master common-mode feedback

First cut. Every figure on this page is from the **schematic** (cells/gm.spice,
cells/cmfb.spice) in ngspice with the kit's models, junction areas from w and
ng, and estimated wire loads (cparasitic); nothing here is from a layout or from
the model. In the design bench (benches/design/gm.sp) vbp is a bench source
set by a short search (a dc sweep of a replica input pair, wells at vcmref
+/- 5 mV, drains at vdd/2, until gmb = 12.6 uS); the loop bench
(benches/cmfb.sp) takes vbp from the bias cell itself (cells/bias.spice, trim
code 4, each trim pin through 10 kOhm, vcmref from a 2 MOhm / 2 MOhm divider
with 1 pF, as in benches/fixture.inc).

## The gm cell

`.subckt gm inp inn outp outn vbp vcmc vdd vss`

- M1, M2: sg13_lv_pmos w=16u l=2u ng=4, source at vdd, gate at vbp, bulk = input,
  each in its own n-well; M1 (bulk inp) drains into outn, M2 (bulk inn) into outp.
  About 3.5 uA a side for gmb = 12.6 uS (gmb/I about 3.6 /V).
- Loads: each side is two NMOS with their gates on the cell's sense node sn, so
  all of the side current flows in devices that sense the output CM, and there is
  no parallel sink:
  - M3a/M4a, w=3.2u l=8u, source at vss: the fixed part, sized to stay under the
    side current at fast (2.5 uA of 3.4 uA there); it sets G_cm at fast;
  - M3b/M4b, w=28u l=1u ng=4, source on a triode NMOS M5/M6 (w=8u l=2u) gated by
    vcmc: carries nearly all of the side current at slow with margin; l=1u keeps
    the gate capacitance on sn small against the feed-forward capacitors.
  The master raises vcmc at slow (M5 near a short, 25 mV across it) and lowers it
  at fast (0.25 V across M5, M3b mostly off), so vcmc moves the loads' current both
  ways about the fixed part. Shares of the side current, M3a / M3b, from an op of
  the design bench: tt 27 / 73%, slow 9 / 91%, fast 75 / 25%.
- Sense: per side a string of 4 sg13_lv_nmos 0.15u/50u, gate at vdd (Vgs about
  vdd/2), from the output to sn, with a 100 fF cap_cmim (8.2u x 8.2u) across it.
  One 0.15u/10u device read 1.1 MOhm at fast, 2.3 MOhm at tt, 11.7 MOhm at slow
  (scratch dc run at vdd/2); the string is about 22 MOhm a side at fast by length
  scaling (over 250/gmb) and moves about 2x from tt to fast. A PMOS string with
  its gate at vss moved about 10x over the same span and was not used.
- Estimated wire loads of 5 fF on outp, outn and sn.

The feed-forward capacitors are small because each adds to its filter node (C1
of biquad1 is 1.08 pF and carries three cells' outputs); 200 fF gave the master
loop about 10 degrees more in a scratch run with an earlier error amplifier.

## The cmfb cell

`.subckt cmfb vcmref vbp vcmc vdd vss`, in two parts so that the loop bench breaks
the line between them with the very same parts:

- cmfb_master: a gm cell with both inputs at vcmref, each output loaded with
  1 pF of cap_cmim (25.8u x 25.8u, the smallest filter node: the master's output
  CM pole is one of the loop's poles).
- cmfb_ea, two stages:
  1. pseudo-differential NMOS pair, four equal sg13_lv_nmos w=0.25u l=16u (one
     gate on each master output against two at vcmref), PMOS mirror w=16u l=4u
     with its diode on the vcmref side; output e carries the dominant-pole
     capacitor, 4.8 pF (cap_cmim 56.6u x 56.6u) in series with about 80 kOhm
     of rppd (w=1u l=314u; 80.7 kOhm in a scratch op at tt), returned to vdd.
     The series resistor puts a zero near 410 kHz, above the crossover, which
     gives back the phase that the bias's vbp (a loop of its own, not a stiff
     source) takes; the return to vdd makes the power-up start with M11 off
     (below);
  2. M11 (sg13_lv_pmos w=96u l=2u ng=24, gate e) feeds the NMOS diode M10
     (w=4u l=2u), whose gate is vcmc. Each cell's M5/M6 (W/L 4, twice M10) then
     takes a mirrored share of the correction: vcmc follows the NMOS threshold
     over the corners, and the amplifier only has to span the current ratio
     (M10 carries 3.6 uA at slow, 1.1 uA at tt, 0.3 uA at fast; e sits at 0.17,
     0.31 and 0.50 V; op of the loop bench).

Power-up. With every node at 0 V, a capacitor from e to vss held e at 0 V while
the supply ramped: M11 fully on, vcmc at 0.55 V by the end of the ramp, then a
slew back at the first stage's current (about 0.1 uA into 9.6 pF): vcmc settled
after about 60 us in the filter. Returned to vdd, the capacitor carries e up
with the supply, so M11 is off and vcmc low during the ramp; as the bias
starts, the master's output CM rises, and the input pair, driven far above its
quiescent 40 nA a device, pulls e down quickly (the pull-down side of this
pseudo-differential stage is not limited to its bias current, the pull-up side
is). A complementary PMOS half (inputs at the master's outputs, wells at vdd,
W/L 1/16) was tried as a pull-up: it changed nothing at slow (its devices carry
about 0.1 nA there) and took the margin at fast to 46 degrees; not kept.

The gm cell's sense node is not one of its ports (the interface fixes them), so
the error amplifier senses the master's output CM with its own gates instead of
at sn; the master carries no differential signal, so the sum of the two gate
currents follows its output CM.

## Figures

Design bench, one cell (benches/design/gm.sp, no row):

    signoff sim signoff/lpf.toml design_gm --corner tt,slow,fast -j 3

| figure | tt | slow | fast | aim |
|---|---|---|---|---|
| vbp (mV, from the search) | 234.5 | 139.0 | 378.3 | |
| gmb (uS, dc slope of the cell) | 12.60 | 12.60 | 12.58 | 12.6 |
| fundamental gm at 0.2 V peak, 330 kHz (uS) | 12.76 | 12.73 | 12.72 | |
| HD3, 0.2 V peak differential, 330 kHz (%) | 0.43 | 0.36 | 0.56 | |
| vcmc (mV) | 243.1 | 360.4 | 117.6 | |
| a filter cell's output CM - vcmref (mV) | 0.01 | 1.20 | -2.25 | a few mV |
| cell current (uA) | 7.02 | 7.08 | 6.82 | 7.6 |
| load share (ground-pin / supply-pin current) | 1.000 | 1.000 | 0.9999 | 0.7-1.0 |
| G_cm / gmb (per side, 1 Hz) | 1.42 | 4.51 | 1.74 | >= 1.73 (ring gain <= 1/9) |
| go / gmb (per side, differential, 1 Hz) | 0.068 | 0.192 | 0.072 | <= 0.02 |

HD3 is of the differential output current of a cell whose outputs are held at
vcmref by sources (the cell alone, a 10-period transient, Fourier sums over the
last 3 periods). Load share is the cell's ground-pin current over its supply-pin
current: in this topology the loads are the only DC path, so it reads 1 by
construction and says nothing of the loads' operating region; G_cm is the
figure that does.

Where go and G_cm come from at tt (device figures from an op of the same deck,
per side): input M2 gds 0.35 uS, M3a gds 0.31 uS, M3b 3.2 uS raised about 16x
by M5 (gm 73.5 uS against M5's 4.9 uS) to about 0.2 uS, sense string about
0.02 uS by estimate: 0.86 uS, 0.068 gmb. G_cm: M3a's gm 13.2 uS plus M3b's
73.5 uS / 15.9 = 4.6 uS: 17.8 uS, 1.41 gmb.

Master loop (benches/cmfb.sp, row cmfb_pm; 8 filter cells on vcmc, 1 pF a side,
their inputs from a 10 kOhm source a side at half the bench supply; vbp from the
bias cell, code 4; vcmref from the fixture's divider; the gm cell with 250 fF
feed-forward capacitors):

    signoff sim signoff/lpf.toml cmfb --corner tt,slow,fast -j 3

| figure | tt | slow | fast | aim |
|---|---|---|---|---|
| pm_deg | 86.0 | 99.3 | 79.6 | >= 50 (row), 60 (aim) |
| phase_wraps (phase through 180 below the crossover) | 0 | 0 | 0 | 0 |
| ugf_khz | 235.8 | 15.1 | 217.3 | |
| dc_gain_db | 47.2 | 33.2 | 36.5 | > 30 |
| vbp from the bias (V, op) | 0.2345 | 0.1450 | 0.3743 | |
| master output CM - vcmref (mV) | 0.01 | 1.04 | -1.52 | a few mV |
| a filter cell's output CM - vcmref (mV) | 0.03 | 1.04 | -0.18 | |
| cmfb cell current (uA, master gm included) | 8.28 | 9.17 | 8.51 | |
| vcmc (V, power-up transient at 1 ms) | 0.2433 | 0.3442 | 0.1414 | |
| vcmc, op against transient (mV) | 0.002 | 0.002 | 0.029 | |
| vcmc drift from 0.9 to 1 ms (uV) | 0 | 0.3 | 0 | |
| vcmc_settle_us (last time more than 5 mV from final) | 32.8 | 263.8 | 27.3 | |

The error amplifier and M10/M11 take 1.3 uA at tt of the 8.3 uA (the rest is the
master gm), as in the first cut: the change added no current.

pm_deg is the distance of the loop gain's phase from -180 degrees at the first
0 dB crossing; the bench prints -180 where the loop gain is negative at 10 Hz
(DR7), where it never reaches 1, or where the phase passes through 180 degrees
anywhere below the crossover with the loop gain above 1 (then the margin at the
crossover decides nothing). The nearest the phase came to -180 below the
crossover (a scratch copy of each run that writes the loop gain out) was 79.4
degrees at tt (100 kHz), 100.0 at slow, 79.4 at fast.

The first-cut cell (9.6 pF from e to vss, no series resistor) on this bench,
with the gm cell's earlier 100 fF feed-forward capacitors, read pm_deg 55.3 /
122.5 / 54.2, ugf 175.9 / 8.9 / 188.8 kHz and vcmc_settle_us 73.5 / 381.1 /
53.8 (tt / slow / fast): the bias's vbp in place of the bench source took 5
degrees at tt and 14 at fast. What is left of vcmc's settling after the ramp is
a tail with a time constant of about 15 us at tt (13 mV off at 20 us, 6 at
30 us, 1.7 at 50 us), which the loop's crossover does not shorten (crossovers
from 134 to 340 kHz at tt all gave 32.6-34.3 us): most likely the master gm's
own sense node behind its sense strings, which the error amplifier cannot reach;
at slow, where the strings are hundreds of MOhm, vcmc runs to 0.5 V and comes
back over some 250 us. Not separated by a run.

Crossings with the present cell (once, outside CI):

    signoff sim signoff/lpf.toml cmfb --corner slow --at temp=70 --out build/cmfb_x1
    signoff sim signoff/lpf.toml cmfb --corner fast --at temp=0 --out build/cmfb_x2
    signoff sim signoff/lpf.toml cmfb --corner fast --at vdd=0.57 --out build/cmfb_x3
    signoff sim signoff/lpf.toml cmfb --corner slow --at vdd=0.66 --out build/cmfb_x4

| figure | ss 0.57 V 70 C | ff 0.66 V 0 C | ff 0.57 V 70 C | ss 0.66 V 0 C |
|---|---|---|---|---|
| pm_deg | 87.3 | 82.9 | 80.9 | 88.3 |
| ugf_khz | 89.3 | 314.3 | 329.9 | 125.8 |
| dc_gain_db | 44.5 | 41.2 | 45.1 | 46.4 |
| nearest approach of the phase to -180 below the crossover (deg) | 86.9 | 80.2 | 72.4 | 86.6 |
| vcmc_settle_us | 71.5 | 26.4 | 15.1 | 61.0 |
| master output CM - vcmref (mV) | 0.52 | -0.82 | -0.53 | 0.21 |

With the gm cell's earlier 100 fF feed-forward capacitors, the loop gain had a
resonance near 70 kHz at ff 0.57 V 70 C (the loops that share vbp and vcmref
with the master: the bias, the whole cmfb cell of the power-up check, the
filter cells); with 4.8 pF / 80 kOhm it rose to 36 dB and its phase passed 180
degrees (the bench then read pm_deg = 431, a continuous phase one turn off,
which is why it now folds the phase and fails such a pass). A 300 us transient
of that bench was still at the end (vcmc and vbp within 0.1 uV over 250-300 us).
With 250 fF the resonance is gone (72.4 degrees nearest, above).

Start-up of the filter (benches/startup.sp, row startup; the cmfb cell above in
cells/lpf.spice, the gm cell with 250 fF):

    signoff sim signoff/lpf.toml startup --corner tt,slow,fast -j 3

| figure | tt | slow | fast |
|---|---|---|---|
| t_settle_us (row: at most 20) | 16.1 | 41.4 (not a settled state) | 16.9 |
| idd_final_ua (mean over 50-60 us) | 72.2 | 85.5 | 77.4 |
| vocm_err_mv | -0.30 | -2.60 | -0.91 |
| first cut: t_settle_us | 51.3 | 35.7 (not a settled state) | 32.6 |

Capacitor and resistor against t_settle_us (tt / slow / fast), same bench:
9.6 pF / 40 kOhm 19.9 / 48.1 / 17.3; 6.4 pF / 60 kOhm 17.4 / 44.4 / 17.2;
4.8 pF / 80 kOhm 16.1 / 41.4 / 16.9 (kept); 3.2 pF / 120 kOhm 15.0 / 36.9 / 16.5
(pm_deg 85.6 / 95.9 / 77.9, 78.2 at ff 0.57 V 70 C with a 470 kHz crossover;
not taken for 1 us).

At slow the run ends before the filter settles: a scratch copy of the slow run
300 us long (9.6 pF / 40 kOhm) had the supply current at 80.7 uA at 80 us and
67.6 uA at 280 us, still falling, with vcmc going from 0.48 V at 60 us towards
its final value (0.354 V at 280 us), the output CM within 13 mV of vcmref
throughout. The 60 us bench takes its final value from 50-60 us and so reads a
settling time of 41 us there that is not one. Row startup is missed at slow.

Crossings (process of one corner with the supply or temperature of another; once,
outside CI; first-cut gm and cmfb cells and the earlier bench with vbp from a
search, not rerun with the present cells):

    signoff sim signoff/lpf.toml cmfb design_gm --corner slow --at temp=70 --out build/gmw_x1
    signoff sim signoff/lpf.toml cmfb design_gm --corner fast --at temp=0 --out build/gmw_x2
    signoff sim signoff/lpf.toml cmfb design_gm --corner fast --at vdd=0.57 --out build/gmw_x3

| figure | ss 0.57 V 70 C | ff 0.66 V 0 C | ff 0.57 V 70 C |
|---|---|---|---|
| pm_deg | 77.7 | 58.5 | 54.2 |
| dc_gain_db | 43.7 | 38.4 | 42.5 |
| master output CM - vcmref (mV) | 0.64 | -1.02 | -0.77 |
| vcmc (mV) | 277 | 187 | 161 |
| gmb (uS) | 12.59 | 12.60 | 12.59 |
| G_cm / gmb | 1.79 | 1.91 | 1.39 |
| go / gmb | 0.100 | 0.071 | 0.071 |
| HD3 (%) | 0.36 | 0.54 | 0.48 |

Other crossings (ss at 0.66 V, tt at the supply and temperature ends) were not
run.

A copy of the present cells/cmfb.spice with the error amplifier's inputs
swapped (M6a/M6b gates on vcmref, M7a/M7b gates on the master's outputs, run once
at every corner on the present bench, outside the project's faults, then
restored) read pm_deg = -180 at tt, slow and fast (loop gain -66, -42, -36 dB,
master output CM 122, 234, 57 mV off). The first cut's copy also read -180
at tt, slow and fast: the loop latched (output CM
34-240 mV off, loop gain -27 to -66 dB), which the bench prints as -180; the sign
check on the low-frequency real part is in the bench for a loop that is not
latched. At tt and fast that copy's op and power-up transient disagreed by 554
and 590 mV on vcmc.

## Not met in this cut

- go/gmb (DR4): 0.068 at tt, 0.19 at slow, 0.072 at fast, over 0.02. The input
  device alone takes 0.35 uS (0.028 gmb) at tt; M3a at l=8u 0.31 uS; M3b, which
  M5 degenerates at tt and fast but not at slow (25 mV across a near-short), takes
  most at slow. The remedy needs longer or cascoded inputs and loads, which cost
  well and gate capacitance on the filter nodes.
- G_cm/gmb (DR1): 1.42 at tt, under 1.73 (the ring gain of node A with three cells
  against node B with one reaches 1/9 at 1.73); 1.74 at fast and 1.39 at ff,
  0.57 V, 70 C. M3b adds little at tt because M5, with 0.1 V across it, runs near
  saturation; a wider fixed part raises G_cm but leaves M3b too little at fast
  (M3a at W/L 0.5 and l=4u: vcmc 0.10 V and 24 dB of loop gain at fast).
- Loop gain at slow is 33.2 dB and at fast 36.5 dB with the bias's vbp (30.9 and
  30.4 dB with the searched vbp of the earlier bench): over the 30 dB aim with
  little margin.
- Row startup (at most 20 us): met at tt (16.1 us) and fast (16.9 us), missed at
  slow, where the filter is still settling at the end of the 60 us run (the
  bench's 41.4 us is not a settled state; above). At slow vcmc comes back from
  about 0.5 V over some 250 us, following the master gm's sense node behind
  strings of hundreds of MOhm, which this cell cannot reach; the master loop's
  crossover at slow is 15 kHz.
- Rows function and function_typical (tran, at least 40 dB), with this cell and
  the gm cell with 250 fF: 55.5 dB at tt, 50.3 dB at fast, and no passband at
  slow (G(100 kHz) = -7.3 dB, selectivity_db printed as 0), where vcmc sits at
  0.50-0.51 V over the 40-60 us window, against 0.344 V at the end of the loop
  bench's 1 ms power-up:

      signoff sim signoff/lpf.toml tran --corner tt,slow,fast -j 3

  The first-cut cell, with the same gm cell, read the same at slow (G(100 kHz)
  = -7.4 dB, no passband), so this is not the change to this cell; whether
  vcmc's tail or the cells' losses at slow (go/gmb 0.19, above) take the
  passband was not separated by a run.

- No step response of the closed loop was run; stability is judged from the
  broken loop's gain and from the power-up transients settling still.
- No mismatch run was made (cmfb_pm has no samples; the slave CM error under
  mismatch is the yield bench's).

## Finds outside these cells

- With the gm cell's earlier 100 fF feed-forward capacitors, the filter's output
  CM swung nearly rail to rail (0.07-0.54 V at tt, period about 15-20 us) once
  vcmc was near its final value, and did so with vcmc held by an ideal source
  (scratch copy of the startup run at tt): the filter cells' own CM ring, not
  the master loop. The first-cut master hid it for about 70 us (a 150 us
  scratch copy of the startup run at tt with the first-cut cells swings from
  about 75 us on); with this cell and those capacitors it fell inside the tran
  bench's 40-60 us window (no passband at tt and fast). The gm cell's 250 fF
  capacitors stop it: startup and tran at tt and fast above show the CM within
  about 1 mV.

- Input wells leak into vcmref at fast. One input device (w=16u l=2u ng=4, well
  at vdd/2, source at vdd, drain at vdd/2, gate at vbp) sends 0.56 nA out of its
  well at fast (ff, 0.66 V, 70 C), 7 pA at tt, 0.3 pA at slow (scratch op runs).
  The design review puts forward-biased well leakage at about 10 pA at 0.33 V,
  70 C, and vcmref's budget at under 1 nA. The master's two input wells alone give
  about 1.1 nA at fast, over that budget: about 1.1 mV on the 1 MOhm Thevenin
  divider of benches/fixture.inc (whose comment says the IP takes under 1 nA),
  5.6 mV on a 5 MOhm one; in the cmfb bench (5 MOhm, four such wells on vcmref:
  the loop's master and the whole cell's) vcmref sat 9.2 mV above half the
  supply at fast.
  The filter's input CM comes from the driver at half the bench supply, so the
  first cells' input CM and the CM reference part by that much at fast.
- A high-impedance vcmref turns any cell whose input wells sit on it into a
  coupling path: with 8 cells' inputs on vcmref (5 MOhm, 10 pF) their output CM,
  moved by vcmc, reached vcmref at up to 3.4 V/V near 16 kHz and the master
  loop's phase went wrong by 200 degrees. In the filter only the master (and the
  bias replicas, if their wells sit on vcmref) are on it; the bias loop may see
  the same coupling.
- The gm cell's ports (fixed by the architecture) do not include its sense node,
  so the master's error amplifier senses the master's outputs with its own gates
  instead of the sense node named in the architecture.
- The interface's input device size (l=2u) alone takes 0.03 gmb of output
  conductance at tt, over DR4's 0.02 gmb a cell for sense plus drains.
- The master cell takes 8.3 uA at tt (7.0 in its gm, 1.3 in the error amplifier
  and M10/M11) and 10.7 uA at slow, where M11 feeds M10 the most; the
  architecture's 4 uA for the cmfb is met only if the master gm is not counted.
- The sense node sits 15 mV above the output CM at fast (op of the design bench:
  sn 0.3457 V): a DC current into sn, most likely the sense strings' gate current
  (their gates sit at vdd; not separated by a run). The master corrects it for
  every cell alike, but it adds to the cell-to-cell spread of the loads' gate
  voltage.
