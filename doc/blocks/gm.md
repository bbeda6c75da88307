# Transconductor (gm) and master common-mode feedback (cmfb)

## 1 The transconductor

The input pair (M1 and M2, sg13_lv_pmos w=20u l=5u ng=4) is bulk-driven. The gates
sit at vbp from the bias, and each input is the n-well of its device. M1 (bulk inp)
drains into outn and M2 into outp, so i(outp) - i(outn) = gmb (v(inp) - v(inn)) for
differential signals and the cell inverts common mode. The bias holds gmb at 12.6 uS,
about 5.2 uA a side at tt.

The cell is `.subckt gm inp inn outp outn vbp vcmc vdd vss`, with the ports given in
the following table.

| Port | Use |
|---|---|
| inp, inn | inputs, the n-wells of M1 and M2 |
| outp, outn | current outputs |
| vbp | gate bias of the input devices, from the bias |
| vcmc | the master's correction, gates of M5 and M6 |
| vdd, vss | supply |

The loads are the first cut's pair of NMOS a side, with their gates on the sense node
sn. A fixed part M3a (3.2u/8u) stands beside a corrected part M3b (128u/1u), whose
source sits on M5, a triode NMOS gated by the master's correction vcmc. Two strings of
four 0.15u/50u NMOS gated at vdd hold the sense node at the outputs' CM, with a 150 fF
MIM beside each string. The loads are therefore current sources for differential
signals and a conductance G_cm for common mode.

Two devices are new in this cut.

- M7 and M8 (0.8u/5u), each in its own n-well, have their wells cross-coupled to the
  outputs. They give about -0.06 gmb differentially and +0.06 gmb for common mode, which
  takes out the static part of the drains' conductance.
- The power-up hold (xh1-xh4, xdp, xcd, xin, xip) ties sn to both outputs through
  transmission gates until some 10 us after the bias has started. xdp, a PMOS at vbp,
  charges xcd (0.5 pF), so the release follows the bias's current. Without the hold,
  the strings alone (hundreds of MOhm at ss 0 C) left sn, and with it the filter's CM,
  on a tail of some 100 us. The gates are 16u/0.13u, because at ss 0 C 0.57 V each half
  has only about 0.27 V of gate drive. With 2u gates the outputs' CM stood 90 mV high
  through the hold and took some 100 us to come back after it (startup at slow read
  37.8 us, and 27.0 us with 16u).

The cell no longer carries wire loads. The wire loads of its outputs stand in the
levels above it (biquad2 and the master), and biquad1 is simulated from its extracted
layout.

## 2 Cell figures

The following table gives the figures of one cell from the design bench
(benches/design/gm.sp, `signoff sim signoff/lpf.toml design_gm --corner C`). vbp comes
from a search of a replica pair for gmb = 12.6 uS, so the slow column is at code 4's
gmb, not at the slow code's.

| Figure | tt | slow | fast | fast 0.57 V | slow 0.6 V |
|---|---|---|---|---|---|
| vbp (mV) | 151.3 | 58.6 | 290.8 | 183.8 | 93.8 |
| cell current (uA) | 10.87 | 11.09 | 10.44 | 11.15 | 10.87 |
| vcmc (mV) | 217.2 | 291.9 | 119.5 | 141.5 | 284.8 |
| HD3, 0.2 V peak, 330 kHz (%) | 0.256 | 0.216 | 0.329 | 0.283 | 0.226 |
| G_cm / gmb | 1.42 | 3.33 | 1.88 | 1.54 | 2.37 |
| CM ring gain, 1/(3 (G_cm/gmb)^2) | 0.165 | 0.030 | 0.094 | 0.140 | 0.060 |
| net loss go / gmb | 0.023 | 0.104 | 0.039 | 0.047 | 0.062 |

The first cut's cell read HD3 0.43 / 0.36 / 0.56% and a loss of 0.068 / 0.192 / 0.072
gmb in the same bench. The loss still rises at slow, where M3b's Vgs at the side current
leaves only about 50 mV across M5 under the 0.285 V output CM. The correction range at
fast ends 19 mV above the 0.1 V aim.

## 3 The master CMFB

The master is a gm cell whose inputs sit at vcw, a buffered copy of vcmref made inside
cmfb_master (an NMOS pair 16u/4u with a W/L 16 PMOS mirror and a tail from a PMOS at
vbp). The two master wells leak about 1.3 nA at ff 70 C, forward-biased 0.33 V, and the
buffer now supplies this current. Its loads were widened to W/L 16 because the W/L 4
mirror left its diode 60 mV from the output and the copy 2 mV low.

The cell is `.subckt cmfb vcmref vbp vcmc vdd vss`, with the ports given in the
following table.

| Port | Use |
|---|---|
| vcmref | common-mode reference, gates only |
| vbp | gate bias from the bias |
| vcmc | correction to the gates of M5 and M6 in every cell |
| vdd, vss | supply |

The error amplifier is the first cut's two-stage one. Its compensation capacitor is now
split, half to vdd and half to vss, so that at power-up e starts near mid-supply and
vcmc near its final value. With all of it to vdd, vcmc stayed low through the ramp and
the outputs' CM at the rail, and e then slewed down at the first stage's few nA at
ss 0 C.

A tail from the bias for the first stage was tried. It made the crossover nearly the
same at every corner (tt 767 kHz, slow 380 kHz), but the tt phase margin fell to 33 deg
with the first cut's compensation, and to 54 deg with a third of the tail, with a 2-4 mV
systematic offset from the pair's unequal drain voltages. It was not taken.

## 4 The attempts at the loss rule

The plan asks for a net loss of at most 0.06 gmb at every corner, drifting at most
+/-0.007 gmb, with loads degenerated by an element that keeps about 0.08 V and the
correction on the loads' gates. Five changes were built and run, and their records
follow.

1. Degenerated loads with a divider on their gates (sn = a vcm_out + (1 - a) vcmc,
   a = 0.3), with loads of W/L 4 at l=3u over 10 kOhm of rppd and divider strings of
   the same triode NMOS. At ss 0 C 0.57 V no vcmc from 0 to 0.57 V balanced the cell.
   The load needs a gate at about 0.35-0.45 V there, above the 0.285 V output CM, so
   vcmc had to sit near the rail, where the vcmc string's own Vgs collapses and a grows
   towards 1. At ff 70 C G_cm was 0.97 gmb. These figures are from scratch sweeps of one
   cell with its outputs held at half supply, at gmb 12.6 uS at tt and 14.2 uS at slow,
   and the deck was not kept.
2. This cut's cell with W/L 28, 64 and 128 for M3b and the cancelling pair. The loss is
   0.003 / 0.087 / 0.019 gmb (tt / slow / fast) at W/L 128 with 1.2u cancelling devices,
   and 0.129 gmb at the slow code's 14.2 uS against 0.236 at W/L 28. The cell is kept,
   with 0.8u cancelling devices for a positive net loss at tt (design_gm, section 2).
3. l=3u inputs (16u/3u). The loss is 0.082 gmb at tt and 0.336 at the slow code with
   W/L 28, and HD3 is 0.32% at tt and 0.45% at ff 70 C (scratch sweeps as in 1).
4. l=2u loads (M3b 256u/2u, W/L 128 kept). The loss is 0.019 / 0.044 / 0.043 gmb (tt /
   slow / fast) at 12.6 uS, 0.087 at slow with 15.6 uS (code 7's) and 0.053 at fast
   70 C 0.57 V, with a ring gain of 0.087 at slow. In the filter the DC gain read
   -1.11 dB at slow and -1.32 dB at fast (ac, extracted biquad1 drawn with the new
   loads). At tt, however, the filter's CM oscillated after power-up, about +/-170 mV
   with a period of some 40 us (ac at tt, the operating point against the power-up's
   end), with or without the wider hold. The sense node carries four times the gate
   area, so the feed-forward capacitors' share of sn falls. 300 fF feed-forward
   capacitors removed the oscillation (DC gain -0.60 dB at tt, schematic biquad1), but
   they and the drains of twice the width add to every filter node, and biquad1's node A
   has no MIM left to take it from (its MIMs are 135 fF, finding N1). The master's phase
   margin also fell to 48.7 deg at fast 0.57 V (cmfb), and 5.8 pF of compensation gave
   54-80 deg. Not kept.
5. A cancelling pair on biquad2's node B alone (two 2.2u/5u PMOS with their wells
   crossed, as M7/M8). Node B's only conductance is Gm3's loss, so B sets the section's
   DC gain. The filter's DC gain read +0.79 / -1.14 / +0.38 dB (tt / slow / fast, ac,
   extracted biquad1, biquad2's MIMs refitted to fo2 1.028 MHz and Q2 1.304 at tt),
   every corner inside +/-1.5 dB. THD at tt, however, rose from 0.23% to 2.31% (thd at
   tt), because the pair's DC current lifted the outputs' CM. With that current copied
   and sunk again from each output, the CM error fell to 5.3 mV (tran at tt) and the DC
   gain to +0.29 dB at tt, and THD at tt was still 0.61% (1.22% at tt 0.57 V). A pair
   that tracks gmb lifts the tt gain as much as slow's, and at tt the outputs then swing
   into the input wells' forward bias. Not kept.

The slow corner's NMOS threshold is the limit in all five. A load that sinks the side
current with its gate at the outputs' CM has almost no voltage left for degeneration at
ss 0 C 0.57 V. The loss rule stays open (signoff/pending, dr11_loss).

## 5 Capacitance on the filter nodes

A bulk-driven input loads its filter node with its gate-bulk capacitance, 250 fF for
20u/5u against 85 fF for the first cut's 16u/2u (scratch AC run at tt). With M3b's drain
and the 150 fF feed-forward capacitor, biquad1's node A carried about 2.0 pF with two
damping cells on the schematic, where Q 0.541 allowed 2.17 pF, and extracted it read
about 1.7 times that. biquad1 therefore damps node A with one cell and an rppd resistor
(cells/biquad1.spice). The feed-forward capacitors could not go down to 100 fF. With
100 fF the output CM of the filter wandered by 9.5 mV at tt and 19 mV at fast in the tran
bench, against 3 mV with 150 fF.

## 6 Output swing at the low supply

The filter's THD at fast process, 70 C and 0.57 V is 1.76% (row thd_fast_low_supply),
while one cell's HD3 with its outputs held at vcmref is 0.28% there. The difference
comes from the outputs' swing. A copy of design_gm at that point swung the held outputs
by +/-77 mV a side at 330 kHz, which is the swing at biquad1's output in the thd run, and
applied no input. The third harmonic of each device pair's differential current was
then read against the 0.2 V input's signal current, as the following table gives.

| Devices | 0.57 V | 0.66 V |
|---|---|---|
| the whole cell | 0.53% | 0.24% |
| input devices xm1, xm2 (drains) | 0.29% | |
| corrected loads xm3b, xm4b | 0.20% | |
| fixed loads xm3a, xm4a | 0.01% | |
| cancelling pair xm7, xm8 | 0.02% | |

At the peak, 0.2 V is left across the input devices at 0.57 V. This output term is
larger than the input's own HD3, and it is what the lower supply adds. The filter reads
1.38% at 0.60 V and 0.39% at half the amplitude (copies of the thd run), so the term
behaves as a cubic and is not clipping.

Three changes of the cell were then built in a copy of the project, each with every
PMOS gated by vbp scaled to keep its ratio to the input device (bias replicas and string
sources, xm7/xm8, xdp, cmfb's xr, the benches' replicas and biquad1's layout table).
Their results are given in the following table. The cell figures are from a copy of
design_gm with the outputs swung and an ammeter on each device (scratch), and the filter
figures are from thd at fast 0.57 V with biquad1 extracted.

| Change | Swing term, 77 mV (cell) | Loss at slow (gmb) | Filter THD, fast 0.57 V | Row thd at tt |
|---|---|---|---|---|
| this cut's cell (20u/5u inputs), bias before its loop zero | 0.50% | 0.104 | 1.76% | 0.23% |
| 1: inputs 24u/4u (W/L 6) | 0.28% | 0.055 | 1.59% | not run |
| 2: inputs 28u/4u (W/L 7), M3b/M4b 64u/1u | 0.19% | 0.080 | 0.75% | 1.90% |
| 3: as 2, two sense devices a side | 0.18% | 0.082 | not run | not run |

- The drains' term follows the input devices' inversion level, not their length. A lone
  28u/7u device reads as 20u/5u, and 28u/5u reads a third of it. The bulk input's own
  HD3 rises as the inversion level falls (0.30% for 20u/5u and 0.46% for 28u/4u at fast
  0.57 V).
- M3b's Vds equals its Vgs, 82-92 mV at fast 70 C 0.57 V, so a 77-100 mV swing takes it
  into triode at each negative peak. W/L 64 raises its Vgs by about 17 mV.
- xm7/xm8 cannot cancel the term. Their cubic over linear ratio is about 1/V^2, against
  some 45/V^2 for the drains, and at two and four times their width the net loss went
  negative before their third harmonic reached 0.01%.
- Attempt 2 met 1.0% at fast 0.57 V (0.91% at fast, 0.37% at slow 0.57 V, 0.56% at tt
  0.57 V) but failed row thd at tt. The inputs' lower current takes G_cm/gmb from 1.42
  to 1.34, and under the tone the outputs' CM swung between 180 and 480 mV. Biquad2
  alone from power-up with the tone (scratch) oscillated in CM with attempt 1, rang for
  40 us with attempt 2, and settled with attempt 3's faster sense node (half the string),
  at 0.91% THD at tt against 0.38% for this cut's cell.
- Attempt 1's filter run read 1.59%, with 1.27% of it second harmonic from an extraction
  artefact that landed on biquad1's outp in that layout (signoff/pending,
  ext_vdd_junction). With the artefact removed from a copy of the netlist the filter
  read 1.03%.
- Attempt 3 passed biquad1's DRC and LVS. Its pole read 1.023 / 1.117 / 0.917 MHz (tt /
  slow / fast), with every trim code one or two higher than this cut's, and the bias
  alone settled at 27.1 us at tt and 42.8 us at slow with the 4.1 pF g1 network. The
  filter's thd, noise, ac, cutoff, startup and yield were not run on it.

None is taken. Attempt 3 is the way on. The trim's reach and the bias's start-up must be
set again for its lower-inversion replicas, and then every row of the filter must be
run. The row stays open (signoff/pending).

## 7 Open

- The loss rule at slow (section 4) and the CM ring gain at tt (0.165 against 1/9).
- The master loop's crossover at slow is 1/5.2 of tt's (90.5 against 474 kHz, whole
  run), over the factor of 5 that the plan allows.
- The hold's release time follows the bias's start-up, and a bias that overshoots
  releases it early.

## 8 Runs

Every figure on this page is from the **schematic** (cells/gm.spice, cells/cmfb.spice)
in ngspice with the kit's models, with junction areas from w and ng, through
`signoff sim`, unless it says otherwise. The cells are the second cut. Figures of rows
come from the whole run `signoff run signoff/lpf.toml` of this cut, whose table is
doc/results/lpf.table.md. The design-bench figures were run on the final cells with
`signoff sim signoff/lpf.toml design_gm --corner tt` (and slow, fast,
`--corner fast --at vdd=0.57` and `--corner slow --at vdd=0.6`).
