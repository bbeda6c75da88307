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
- The power-up hold (xh1-xh4, xdp, xcd, xin, xip, xdr) ties sn to both outputs through
  transmission gates until some 15 us after the bias has started. xdp, a PMOS at vbp
  (0.3u/15u), charges xcd (0.5 pF), so the release follows the bias's current. With
  0.3u/10u the hold released before the master had brought the outputs' CM to vcmref at
  0.66 V, and the CM then crept up on the sense strings. The inverter that drives h is
  weak and long (0.15u/8u, 1u/2u): while dn crosses over it draws at most 0.17 uA a cell
  at fast 70 C 0.66 V, against 1.25 uA with 0.5u/0.5u and 1u/0.5u, which raised the
  filter's supply current by 8% for some 2 us (DC sweep of the inverter alone). xdr, a PMOS from dn to vss with its gate at vdd, conducts only
  while dn is above vdd, so it drains xcd as the supply falls and the hold arms again
  after a power cycle (dn keeps about 0.17 V after 20 us at 0 V, 0.29 V without it). Without the hold,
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

The capacitor's series rppd xrz is 120 kOhm (1u/470u), which puts the zero near 270 kHz.
Inside the filter the sections' output CM reaches vbp through the input devices'
gate-drain capacitance, and vbp carries it into the master's inputs, against the
master's own path. cmfb_ea brings out e and M11's gate g, which cmfb ties, and bench cmfb
opens the loop between them in the whole filter at each corner's trim code. The whole
run reads 68.6 / 90.7 / 59.6 deg at tt / slow / fast (crossover 484 / 74.6 / 346 kHz),
and a scratch sweep of cmfb reads at least 54.3 deg (fast 0 C 0.57 V) over the three
processes at 0.57 / 0.6 / 0.66 V and 0 / 27 / 70 C, biquad1 extracted in both. With the
previous 80 kOhm the same bench read 49.4 deg at fast (doc/failures.md, section 2.5).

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

None is taken. The same term sets the THD at 70 C and 0.57 V on every process and at
fast, 70 C, 0.6 V (rows thd_typical_low_supply, thd_slow_hot and thd_fast_mid_supply,
section 4 of the datasheet). Lower-inversion inputs in the whole filter, with biquad2's
larger feed-forward capacitors, met every THD point with 128u/1u loads, but the
sections' CM then oscillated after power-up at tt, and each change that damped it took
row thd at tt to 1.33-2.19% (doc/failures.md, section 2.4). The rows stay open
(signoff/pending).

## 7 Load topologies for the third cut

The second cut's loads take their gates from the sense node, at the outputs' CM, so the
NMOS threshold's corner spread lands in the degeneration under them. The design bench
design_study (benches/design/study.py) compares that cell with two topologies whose loads
take their gate bias elsewhere. Every candidate keeps the 20u/5u input pair and the
triode sense strings with 150 fF feed-forward capacitors.

- present: cells/gm.spice (loads' gates on the sense node, the master's vcmc on the
  degeneration M5/M6).
- shift (benches/design/study/gm_shift.spice): loads 128u/1u over 25 mV of rppd, gates on
  the sense node, which the master's current xmi (gate vcmc) pulls below the outputs' CM
  through the cell's own strings.
- split (benches/design/study/gm_split.spice): long loads 16u/16u with their gates on the
  master's line vcmc alone, and the cell's own CM held by a bulk-driven PMOS pair of the
  input device's size, its wells on the sense node.

The bench sets vbp where a replica pair of the input device gives the code's gmb, and an
ideal master (a copy of the cell with free outputs) sets vcmc for its outputs' CM at
vcmref. One cell then gives its loss and G_cm (AC at 1 Hz), the sense node's capacitance
against its feed-forward capacitance (from the sense node's share of an output CM drive
at 1 MHz), its output capacitance and its input-referred noise from 1 kHz to 1 MHz. A
second copy has its inputs and its outputs swung by +/-0.1 V a side at 330 kHz, which
gives the third harmonic of its output current and the lowest Vds of each current-path
device (input devices and loads; the shift's current source xmi included). The ring is
cells/biquad2.spice with the candidate's cells and the same vbp and vcmc, stepped by 0.2 uA of CM
current into each output; the bench prints the CM's peak over its final value, the
settling to within 5% of the step and a damping from the half-period decrement (1.0
where the step has no undershoot). The codes are each corner's trimmed codes in the
second cut's whole run, and code 7 at slow.

The following table gives the three cells at the study's points (schematic, design_study
at tt, slow and fast).

| Cell | Point | Loss (gmb) | G_cm (gmb) | C_sense / C_ff | CM step peak / final | CM step settling (us) | HD3 (%) | Lowest Vds (mV) | vcmc (mV) | Current (uA) | Noise (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| present | tt, code 4 | 0.023 | 1.42 | 1.83 | 3.08 | 32 | 0.43 | 80 (xm4b) | 217 | 10.9 | 1016 |
| present | slow, code 6 | 0.139 | 4.14 | 1.60 | 1.86 | 79 | 1.20 | 144 (xm4b) | 305 | 13.3 | 1079 |
| present | slow 70 C, code 6 | 0.079 | 1.79 | 1.65 | 2.37 | 68 | 3.55 | 91 (xm4b) | 254 | 14.8 | 1106 |
| present | slow, code 7 | 0.162 | 4.66 | 1.61 | 1.86 | 79 | 1.57 | 146 (xm4b) | 314 | 14.6 | 1084 |
| present | fast, code 3 | 0.037 | 1.86 | 2.03 | 2.87 | 17 | 0.38 | 15 (xm4b) | 115 | 9.4 | 977 |
| present | fast 0.57 V, code 3 | 0.042 | 1.54 | 1.98 | 3.04 | 19 | 1.58 | 20 (xm4b) | 137 | 10.2 | 1051 |
| shift | tt, code 4 | 0.210 | 3.39 | 1.31 | 1.00 | 2 | 0.43 | 175 (xmi) | 211 | 11.3 | 1209 |
| shift | slow, code 6 | 0.216 | 5.68 | 1.04 | 1.33 | 63 | 1.27 | 156 (xm4) | 178 | 13.8 | 1134 |
| shift | slow 70 C, code 6 | 0.263 | 3.69 | 1.15 | 1.04 | 1 | 4.21 | 151 (xm4) | 189 | 15.4 | 1305 |
| shift | slow, code 7 | 0.217 | 6.29 | 1.03 | 1.47 | 69 | 1.65 | 153 (xm4) | 156 | 15.2 | 1105 |
| shift | fast, code 3 | 0.183 | 1.49 | 1.67 | 1.00 | 15 | 0.11 | 84 (xmi) | 235 | 9.8 | 1211 |
| shift | fast 0.57 V, code 3 | 0.222 | 2.05 | 1.59 | 1.00 | 15 | 1.29 | 89 (xmi) | 181 | 10.6 | 1303 |
| split | tt, code 4 | 0.169 | 1.25 | 1.79 | 2.49 | 32 | 4.90 | 200 (xm2) | 416 | 21.2 | 1358 |
| split | slow, code 6 | 0.219 | 1.31 | 1.49 | 1.82 | 80 | 11.06 | 185 (xm2) | 471 | 26.0 | 1355 |
| split | slow 70 C, code 6 | 0.681 | 1.67 | 1.55 | 1.48 | 60 | 127.04 | 185 (xm2) | 501 | 28.6 | 3328 |
| split | slow, code 7 | 0.244 | 1.33 | 1.49 | 1.78 | 79 | 15.15 | 185 (xm2) | 484 | 28.6 | 1367 |
| split | fast, code 3 | 0.121 | 1.04 | 2.18 | 2.85 | 16 | 1.71 | 230 (xm2) | 365 | 18.1 | 1318 |
| split | fast 0.57 V, code 3 | 0.226 | 1.20 | 2.10 | 2.40 | 18 | 12.81 | 185 (xm2) | 378 | 19.6 | 1531 |

The ring in the table is biquad2 as the filter now builds it, with 436 fF feed-forward
capacitors in node A's cells and 296 fF in Gm3 (section 7.1), while the cell's own
columns are at 150 fF. The
CM step reads the sense network as well as the loop gain. Where the loads' gates take
only a share of the outputs' CM at high frequency, the first response is set by that
share and the rest follows with the strings' time constant. The same bench on the second
cut's biquad2 (150 fF in every cell, an earlier run of design_study) gave the present
cell a step that peaked at 2.8-6.2 times its final value and settled in 17-71 us, with a
damping of 0.35 at tt, and the shift cell one that settled in 2-14 us at tt and fast.
With the built capacitors neither cell's step undershoots (peaks of 1.9-3.1 and 1.0-1.5).
The settling to 5% of the step, 0.6 mV here, then takes 17-79 us for the present cell,
because the strings' time constant grows with the feed-forward capacitance. At slow the strings are some hundreds of MOhm at
ss 0 C.

- present misses the loss rule at slow (0.139 gmb at code 6 and 0.162 at code 7 against
  0.03 for Gm3) and the headroom rule at fast (xm4b down to 15-20 mV of Vds at the
  negative peak, HD3 1.58% at 0.57 V).
- shift meets the headroom rule on its loads (at least 151 mV of Vds). Its short loads,
  though, lose 0.18-0.26 gmb, because 25 mV of degeneration multiplies their output
  resistance by less than two, and its noise is 1.11-1.31 mV against 0.98-1.11 mV (the
  short loads' flicker noise). At fast its current source xmi keeps only 84-89 mV,
  because the loads then need their gates at about 0.06-0.09 V.
- split misses every rule. The sense pair doubles the current and the noise, and the
  loads on a common line leave each cell's CM to a G_cm of 1.0-1.7 gmb. With 150 fF in
  biquad2 its ring grew at fast (a damping of -0.07).

The shift's window is the limit of the gate-side direction at 0.57 V. A current source
on the sense node needs about 0.1 V (3.5 kT/q at 70 C), and the sense node sits at the
outputs' CM, 0.285 V at 0.57 V, less the shift. Loads of W/L 128 at l=1u need their
gates at 0.223 V at ss 0 C and 0.062-0.066 V at ff 70 C to sink the side current
(scratch DC sweep of one load at the replica's current), a spread of 160 mV, to which
code 7's 18% more current at slow adds an estimated 5 mV. Any fixed degeneration adds to
the slow end. With 30u of rppd (about 40 mV) under 128u/0.5u loads the slow corner needs
its gates 28 mV above the sense node, where a downward shift cannot reach. Longer loads
cut the loss but not enough for Gm3: 48u/4u over 25 mV of rppd lost 0.053-0.100 gmb
(scratch, the shift cell at tt, fast and 70 C) with 0.77 pF of gate a side, five times
C_ff, and still no slow solution.

Three further trials on the present cell (scratch copies of the study's decks) bound the
next step.

- The ring is the Gm3-Gm4 CM loop, not one node's. By hand estimate, a single node with
  the present sense is overdamped (DC G_cm 1.42 gmb, C_sense 1.83 C_ff, and a strings'
  time constant of some 40 us at tt for an estimated 100 MOhm a string). Above a few
  kHz, though, each node's CM conductance falls to its high-frequency share, about G_cm
  C_ff / (C_ff + C_sense), near 0.5 gmb at tt. The two inverting CM stages of a section
  then close a loop gain of about gmb^2 / (G_A G_B), which the same estimate puts near
  0.8 with three cells on node A and one on node B. The rule C_sense at most 2 C_ff is
  therefore not enough. Node B's high-frequency CM conductance must itself be above gmb.
- M3b/M4b at 64u/0.5u with 14u MIMs as C_ff (about 300 fF) brought C_sense to 0.81 C_ff
  at tt, and the CM step's peak from 6.2 to 2.5 times its final value. At slow, where M5
  keeps under 60 mV, the short loads' loss rose to 0.395 gmb (0.445 at code 7), with
  1.59 mV of noise, and each output's capacitance grew by about 100 fF.
- The master's correction does not mark the slow corner. A 4u/2u device on vcmc carries
  520 / 458 / 320 nA at tt / slow / fast (470-511 nA at the other points), because the
  error amplifier's diode makes vcmc follow the NMOS threshold. A cancellation scaled by
  that current cannot follow the slow corner's extra loss (0.11 gmb).

No candidate is taken, and the filter keeps the present cell. The study goes on with
cells of two kinds: node A's cells (Gm1, Gm2, Gm4), whose outputs swing about a quarter
of node B's, with cascoded loads under the shifted gates, and a Gm3 of its own. The input
pair's gds alone moves from 0.020 to 0.042 gmb between fast and slow 70 C (scratch
operating points of the shift cell), so Gm3's cancellation must follow the input device,
not a fixed width.

### 7.1 biquad2's feed-forward capacitors

biquad2's node A cells (Gm1, Gm2, Gm4) take 436 fF feed-forward capacitors (gm with
cff=17u) and its Gm3 296 fF (cff=14u), in place of 150 fF. Its MIMs give up what the
cells gain (node A 13.31 um squares from 27.29 um, node B 18.56 um from 20.99 um), so each
node's differential capacitance stays. With 436 fF on every cell the trim search read
0.98985 MHz at tt against 0.98976 MHz before, and biquad2's fitted Q 1.2783 against
1.2782 (design_fits at tt, biquad1 extracted). biquad1 is drawn with 150 fF and keeps it,
because its nodes have no MIM left to give up. 17u is the largest size that biquad2's
node A allows, 268 fF a side of MIM being left.

Row cm_settle (startup, biquad1 extracted) and row thd read as the following table
gives for the sizes tried. The columns marked rhigh are scratch copies on the bias with
its rhigh loop zero (doc/blocks/bias.md, section 10), and the others have the bias's
present loop zero. "A" is node A's three cells and "B" is Gm3.

| Feed-forward a cell | cm_settle tt | tt, 0.57 V | slow | fast | fast, 0.57 V | thd tt / slow / fast |
|---|---|---|---|---|---|---|
| 150 fF, second cut | 100 us, unsettled | 66.0 us | 17.2 us | 33.9 us | 58.0 us | 0.33 / 0.63 / 0.91% |
| 294 fF, A and B, rhigh | 39.6 us | 23.0 us | not run | not run | not run | not run |
| 294 fF, B only, rhigh | 48.4 us | 32.7 us | not run | 24.6 us | 24.0 us | not run |
| 436 fF, A and B, rhigh | 28.8 us | 23.5 us | 25.0 us | 18.3 us | 23.6 us | not run |
| 436 fF, A and B (whole run) | 23.2 us | not run | 25.0 us | 15.6 us | 24.4 us | 0.42 / 0.55 / 0.98% |
| 436 fF on A, 150 fF on B | 40.6 us | 38.8 us | not run | 20.0 us | 20.3 us | 0.30% at tt |
| 436 fF on A, 218 fF on B | 39.8 us | 15.5 us | not run | 14.2 us | 22.2 us | 0.34%, fast 0.94% |
| 436 fF on A, 296 fF on B (whole run) | 22.2 us | 20.5 us (scratch) | 17.3 us | 15.0 us | 23.1 us | 0.38 / 0.58 / 0.96% |

The last row is built. At tt its startup shows the outputs' CM 7.9 mV peak to peak
between 30 and 40 us and 0.6 mV after 60 us, against 73 mV swings to past 60 us with
150 fF. The rest of the ring is biquad1's, whose node B swung -4.6 and -5.1 mV at 34 and
38 us in a scratch copy of startup that saves the section nodes (436 fF on every cell of
biquad2, rhigh). Under the tran bench's tones at tt the outputs' CM moves 11.9 mV peak to
peak between 30 and 40 us and 5.6 mV between 40 and 60 us. These figures are of the
cut before the hold's later release (doc/failures.md, section 3.4). With it, the whole
run reads row cm_settle 14.8 / 17.8 / 16.1 us, the outputs' CM 2.3 mV peak to peak
between 30 and 40 us in startup at tt, and 3.9 and 4.5 mV between 30 and 40 us and
40 and 60 us under tran's tones.

The larger capacitors cost linearity, Gm3's most. The sense node passes a larger share of
the cells' second harmonic, which is CM in a pseudo-differential cell, to the loads'
gates (about 60% against 35% at 660 kHz with 436 fF, from the capacitance ratio). The
likely path to the third harmonic is that the loads' gates then move at 2f while each
side's degeneration node moves with the signal at f. It was not isolated further. In
scratch copies of thd with the tone started at 60 us and read from 80 us (settled), the
filter with 436 fF on every cell read 0.43-0.45% at tt against 0.18-0.20% with 150 fF,
and 0.98% at fast against 0.92%. Row thd holds 1% at every corner with the built sizes,
and thd_fast_low_supply reads 1.83% (1.73% with 150 fF).

With the ring damped, the command benches' power-up (benches/lpfbench.py, benches/ac.sp)
runs 120 us in place of 400 us, more than four times cm_settle's 30 us. Every cutoff
point at tt, slow and fast passes its operating-point check with it. The whole CI's
user time fell from 18,071 s (301 core-minutes, 44.6 min on 8 cores, the second cut)
to 11,600 s (193 core-minutes, 29.2 min).

## 8 Node capacitance

The design bench design_nodes (benches/design/nodes.py) splits the total capacitance of
each filter node a side by its source. It runs the whole filter at code 4, not the
trimmed code, at the corner's supply and temperature, with biquad1 from its **extracted
layout** and the other cells on their schematics. The figures in this section are from
`signoff sim signoff/lpf.toml design_nodes --corner C` at tt, slow and fast, and the
split is taken at 1 MHz, near each section's fo.

The parts are read as follows.

- The MIMs to ground and the feed-forward MIMs take each cap_cmim's capacitance in the
  operating point, which is the area and edge terms of the corner's cap model.
- A device counts with each terminal on the node. The terminal takes its PSP
  operating-point capacitances to the device's other terminals (the intrinsic cbb, cbg,
  cbs, cbd and their kin), its gate overlap (cgsol, cgdol) and its source or drain
  junction (cjs, cjd). The gate-to-well overlap has no operating-point variable and is
  left out.
- A capacitance to the node's partner counts twice, because the partner swings opposite.
  Any other net counts once. The sense node is a ground for differential signals, so the
  feed-forward MIM counts at its full value.
- Input wells are every PMOS whose well is the node, counted whole. These are the input
  devices, M7/M8 and, in the drawn biquad1, the dummies in the input devices' wells.
  Gm2's input device has its drain on its own well's node and counts here too.
- Drains are the drains of the input devices, M7/M8 and the loads. Sense and hold are
  the hold's transmission gates and the sense strings.
- The strings' inner nodes follow the node at low frequency through some tens of MOhm.
  The bench therefore reads each string, and biquad1's damping resistor, from a copy in
  the same run whose ends follow the real nets.
- Wiring is the extracted capacitors on the node for biquad1, a coupling to the partner
  counted twice and any other once, and the cparasitic wire loads for biquad2. The
  extracted capacitors are fixed values and do not follow the corner, while the
  cparasitic loads do.

The check is an AC run that drives the pair with +1 and -1 A while the other three pairs
are held to ground by 1 mF each. The capacitance a side is Im(2 / (vp - vn)) / (2 pi f).
The sum of the parts lies within 0.2% of it on biquad1 and within 0.8% on biquad2 at tt
and slow, and 0.7-1.7% under it at fast. At 100 kHz each node reads 3-8% more (biquad1's
node A 2.731 pF against 2.560 pF at tt), because the strings' inner nodes follow the node
there. The sum agrees as closely at 100 kHz.

Each part a side at tt is given in the following table, in fF. Devices are the wells,
drains and sense together.

| Part (fF a side) | biquad1 A (xbq1.ap) | biquad1 B (m1p) | biquad2 A (xbq2.ap) | biquad2 B (outp) |
|---|---|---|---|---|
| MIM to ground | 136 | 136 | 268 | 520 |
| Input wells | 1046 | 793 | 484 | 261 |
| of which dummies | 570 | 285 | - | - |
| Drains | 302 | 105 | 282 | 98 |
| Sense and hold | 170 | 57 | 182 | 61 |
| Feed-forward MIM | 455 | 152 | 1309 | 296 |
| Cells' own | 1973 | 1106 | 2256 | 716 |
| Wiring | 445 | 182 | 25 | 15 |
| Damping resistor | 10 | - | - | - |
| Load | - | - | - | 250 |
| Total | 2564 | 1425 | 2549 | 1501 |
| AC check, 1 MHz | 2560 | 1424 | 2568 | 1507 |
| Design value | 1080 | 3700 | 2610 | 1530 |
| Total against design (%) | +137.4 | -61.5 | -2.3 | -1.9 |
| MIM to ground (%) | 5.3 | 9.6 | 10.5 | 34.6 |
| MIM with feed-forward (%) | 23.1 | 20.2 | 61.8 | 54.4 |
| Devices (%) | 59.2 | 67.0 | 37.2 | 28.0 |

The same split at slow (ss, 0 C, 0.57 V, cap wcs) is given in the following table.

| Part (fF a side) | biquad1 A (xbq1.ap) | biquad1 B (m1p) | biquad2 A (xbq2.ap) | biquad2 B (outp) |
|---|---|---|---|---|
| MIM to ground | 150 | 150 | 294 | 571 |
| Input wells | 1007 | 762 | 463 | 250 |
| of which dummies | 551 | 276 | - | - |
| Drains | 304 | 105 | 282 | 99 |
| Sense and hold | 129 | 43 | 141 | 47 |
| Feed-forward MIM | 500 | 167 | 1439 | 326 |
| Cells' own | 1940 | 1077 | 2325 | 721 |
| Wiring | 445 | 182 | 28 | 16 |
| Damping resistor | 10 | - | - | - |
| Load | - | - | - | 250 |
| Total | 2544 | 1409 | 2647 | 1559 |
| AC check, 1 MHz | 2540 | 1408 | 2661 | 1564 |
| Design value | 1080 | 3700 | 2610 | 1530 |
| Total against design (%) | +135.6 | -61.9 | +1.4 | +1.9 |
| MIM to ground (%) | 5.9 | 10.6 | 11.1 | 36.7 |
| MIM with feed-forward (%) | 25.5 | 22.5 | 65.5 | 57.5 |
| Devices (%) | 56.6 | 64.6 | 33.5 | 25.4 |

The same split at fast (ff, 70 C, 0.66 V, cap bcs) is given in the following table.

| Part (fF a side) | biquad1 A (xbq1.ap) | biquad1 B (m1p) | biquad2 A (xbq2.ap) | biquad2 B (outp) |
|---|---|---|---|---|
| MIM to ground | 123 | 123 | 241 | 468 |
| Input wells | 1123 | 855 | 523 | 282 |
| of which dummies | 609 | 305 | - | - |
| Drains | 306 | 106 | 287 | 100 |
| Sense and hold | 202 | 68 | 214 | 71 |
| Feed-forward MIM | 410 | 137 | 1179 | 267 |
| Cells' own | 2041 | 1165 | 2203 | 721 |
| Wiring | 445 | 182 | 22 | 14 |
| Damping resistor | 10 | - | - | - |
| Load | - | - | - | 250 |
| Total | 2618 | 1470 | 2467 | 1452 |
| AC check, 1 MHz | 2647 | 1479 | 2511 | 1467 |
| Design value | 1080 | 3700 | 2610 | 1530 |
| Total against design (%) | +142.4 | -60.3 | -5.5 | -5.1 |
| MIM to ground (%) | 4.7 | 8.4 | 9.8 | 32.2 |
| MIM with feed-forward (%) | 20.3 | 17.7 | 57.6 | 50.6 |
| Devices (%) | 62.3 | 70.0 | 41.5 | 31.3 |

- biquad1's node A stands well above 1.08 pF by design, because the damping resistor
  takes part of the damping (cells/biquad1.spice), and its node B well under 3.70 pF. The
  section's fo follows sqrt(C1 C2), which is 1.911 pF at tt against 2.000 pF designed.
- In the drawn biquad1 each input device's wells also hold four 5u/5u dummies (d = g =
  s = vdd) of 71 fF each at tt. They add 570 fF to node A and 285 fF to node B, more
  than the wells of the drawn input devices beside them.
- In the extracted biquad1, an carries 49-54 fF more than ap, and m1n 18 fF more than
  m1p.
- The n-well's own junction to the substrate is not measured. Neither the kit's MOS
  model nor Magic's SG13G2 extraction rules carry it, so these figures and every
  simulation of the filter leave it out. Each input device in biquad1 is drawn in two
  n-wells of 23.5 x 7.1 um, 333 um2 with 122 um of edge together.

Only 5-6% of biquad1's node A and 8-11% of its node B is MIM to ground, or 18-26% with
the feed-forward MIMs. On biquad2, whose cells take 436 fF and 296 fF feed-forward
capacitors (section 7.1), the MIM to ground is 10-11% of node A and 32-37% of node B, or
51-66% with the feed-forward MIMs. The rest is the cells' own device capacitance (57-70% of
biquad1's nodes and 25-42% of biquad2's), biquad1's wiring (12-18%) and the 0.25 pF
load. The cutoff follows gmb / (2 pi sqrt(C1 C2)), with gmb held to 1/R of the bias's
rppd string, but its C is a kit passive for only about a fifth of biquad1's and between
a half and two thirds of biquad2's. Over the corners biquad2's sqrt(C1 C2) follows the
MIM corner (1.956 / 2.031 / 1.893 pF at tt / slow / fast). biquad1's moves the other way
(1.911 / 1.893 / 1.962 pF), because from tt to fast its wells and sense devices grow by
7% and 19% while its MIMs shrink by 10%. The corners change process, supply and
temperature together, so this bench does not separate them. The trim search takes out
only the part present at 0.6 V and 27 C.

## 9 Open

- The loss rule at slow (section 4) and the CM ring gain at tt (0.165 against 1/9).
- The master loop's crossover at slow is 1/6.5 of tt's (74.6 against 484 kHz, the loop
  in the filter, whole run), over the factor of 5 that the plan allows.
- The hold's release time follows the bias's start-up, and a bias that overshoots
  releases it early.

## 10 Runs

Every figure on this page is from the **schematic** (cells/gm.spice, cells/cmfb.spice)
in ngspice with the kit's models, with junction areas from w and ng, through
`signoff sim`, unless it says otherwise. The cells are the second cut. Figures of rows
come from the whole run `signoff run signoff/lpf.toml` of this cut, whose table is
doc/results/lpf.table.md. The design-bench figures were run on the final cells with
`signoff sim signoff/lpf.toml design_gm --corner tt` (and slow, fast,
`--corner fast --at vdd=0.57` and `--corner slow --at vdd=0.6`).
Section 7's table is from `signoff sim signoff/lpf.toml design_study --corner C` at tt,
slow and fast (every point of a corner in one run), on the schematic. Its scratch
figures come from copies of the study's cell deck and from DC sweeps of one load, which
are not kept.
Section 8's figures are from `signoff sim signoff/lpf.toml design_nodes --corner C` at tt,
slow and fast, with biquad1 extracted.
