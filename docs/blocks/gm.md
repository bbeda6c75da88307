# gm and cmfb: the transconductor and the master common-mode feedback

First cut. Every figure on this page is from the **schematic** (cells/gm.spice,
cells/cmfb.spice) in ngspice with the kit's models, junction areas from w and
ng, and estimated wire loads (cparasitic); nothing here is from a layout or from
the model. Until the bias cell is in the loop, vbp in both benches is a bench
source set by a short search (a dc sweep of a replica input pair, wells at
vcmref +/- 5 mV, drains at vdd/2, until gmb = 12.6 uS); the bias cell replaces
it in the filter.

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
     with its diode on the vcmref side; output e carries the 9.6 pF dominant-pole
     capacitor (cap_cmim 80u x 80u);
  2. M11 (sg13_lv_pmos w=96u l=2u ng=24, gate e) feeds the NMOS diode M10
     (w=4u l=2u), whose gate is vcmc. Each cell's M5/M6 (W/L 4, twice M10) then
     takes a mirrored share of the correction: vcmc follows the NMOS threshold
     over the corners, and the amplifier only has to span the current ratio
     (M10 carries 3.6 uA at slow, 1.1 uA at tt, 0.3 uA at fast; e sits at 0.17,
     0.31 and 0.50 V; op of the loop bench).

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
their inputs from a 10 kOhm source a side at half the bench supply):

    signoff sim signoff/lpf.toml cmfb --corner tt,slow,fast -j 3

| figure | tt | slow | fast | aim |
|---|---|---|---|---|
| pm_deg | 60.4 | 122.0 | 68.2 | >= 50 (row), 60 (aim) |
| ugf_khz | 185.7 | 5.2 | 151.2 | |
| dc_gain_db | 47.1 | 30.9 | 30.4 | > 30 |
| master output CM - vcmref (mV) | 0.01 | 1.20 | -2.11 | a few mV |
| a filter cell's output CM - vcmref (mV) | 0.07 | 1.20 | 3.24 | |
| cmfb cell current (uA, master gm included) | 8.27 | 10.75 | 7.60 | |
| vcmc (V, power-up transient at 1.5 ms) | 0.2432 | 0.3604 | 0.1207 | |
| vcmc, op against transient (mV) | 0.001 | 0.002 | 0.028 | |
| vcmc drift from 1.4 to 1.5 ms (uV) | 0 | 0.5 | 0 | |

The filter cells read 3.2 mV at fast where the master reads -2.1 mV: their inputs
sit at half the bench supply, and vcmref sits 9 mV above it at fast (see the
finds below), so their input CM is 9 mV lower than the master's.

Crossings (process of one corner with the supply or temperature of another; once,
outside CI):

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

A copy of cells/cmfb.spice with the error amplifier's inputs swapped (the pair's
gates exchanged, run once at every corner, outside the project's faults, then
restored) read pm_deg = -180 at tt, slow and fast: the loop latched (output CM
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
- Loop gain at fast is 30.4 dB, at the 30 dB aim with no margin.
- No mismatch run was made (cmfb_pm has no samples; the slave CM error under
  mismatch is the yield bench's).

## Finds outside these cells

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
