# Constant-gmb bias (bias)

## 1 Operation

Two replicas, xma and xmb, have half the W/L of the gm cell's input device (20u/10u
against 20u/5u). They share the gate vbp and have their wells at the ends a0 and b0 of
an rppd string centred on vcb, the cell's buffered copy of vcmref. The string carries
Is between the code's taps a_k and b_k, so the wells sit at vcb + dV/2 and vcb - dV/2
with dV = Is Rt(k). The NMOS side sinks 2 Is out of IB and compares the rest with IA:

    IB - IA = gmb_rep dV = 2 Is   ->   gmb_rep = 2/Rt,  gmb = 4/Rt

The relation holds at any inversion level. dV is about 0.2 V at every code.

The cell is `.subckt bias vcmref t2 t1 t0 vbp vdd vss`, with the ports listed in the
following table.

| Port | Use |
|---|---|
| vcmref | common-mode reference, one gate of the buffer only |
| t2 t1 t0 | static trim pins, code = 4 t2 + 2 t1 + t0, code 4 nominal |
| vbp | gate of every input device, 20 gates of 100 um2 |
| vdd vss | supply |

Each code has a string source of its own (xst0..xst7) on its upper tap and a string
sink (xsk0..xsk7) on its lower tap. The string beyond the selected taps carries no
current, so a0 and b0 sit at the taps and the wells need no switch. Every code keeps
vdd - vcb - dV/2 across its source. The source's gate is routed from vbp through a
transmission-gate tree, and unselected gates are pulled to vdd. The sinks are switched
at their sources, and the diode and the comparison sinks carry the same switch, always
on.

The comparison is made at g1, a high-impedance node with a 2.0 pF MIM to vdd (the
dominant pole) in series with the loop zero, the devices named xrz* (section 10), of
about 490 kOhm at tt. The zero they add, at about 123 kHz (slow) to 216 kHz (fast), lies
by the loop's 105-119 kHz crossover at the corners. An NMOS follower (xf) carries g1 down
to vbp. Its sink (xfs) mirrors a current that an rppd (xrf, 0.5u/2300u) sets from
vdd - Vgs(xfd), so that the follower's pole, and the zero's MOS part, move little with
the supply (section 11).

- The buffer is a gate-driven NMOS pair (32u/8u) with a PMOS mirror, in unity gain,
  driving the string's centre. It absorbs the difference between the string's source
  and sink currents. Its tail is 1.2 uA at tt so that this difference moves vcb by
  under 1 mV.
- The NMOS mirror units are 18u/18u (W/L 1). At W/L 20 the Is diode sat at 77 mV at
  fast, and the string sinks, at 0.2 V, carried 8% more than it.
- Trim (DR3). Rt(k) = Rt4 / r(k), with Rt4 = 316 kOhm at tt and r = 0.826 0.863 0.905
  0.950 1 1.055 1.115 1.181 for codes 0-7 (section 3).
- Off state and start-up (DR9). A detector (xdp, xdq, xdn) holds su high while na
  carries no current, and sd is its buffered copy. While sd is high the keepers hold g1
  and vbp at vdd and the follower's sink is off, so the zero-current state is a defined
  state. The start-up branch (the devices named xsu*) then pulls g1 and vbp down. Both
  of its devices are current-limited (0.5u/2u on vbp, 0.15u/14u on g1), so that g1
  comes down at about 0.1 V/us at tt, and vbp follows it and reaches its value from
  above. The detector sees IA only through na, a node of some 10 pF, and releases late.
  With the earlier hard pulls (2u/0.5u and 1u/1u) g1 and vbp reached 0 V before the
  release. Once na carries current, sd falls, xdq turns off, and only the weak xdp
  stays on.

The reasons for each size are beside the devices in cells/bias.spice.

## 2 Figures at code 4

The figures at code 4 are given in the following table, from
`signoff sim signoff/lpf.toml design_bias --corner C` and
`signoff sim signoff/lpf.toml bias --corner C` (C = tt, slow, fast) on the schematic,
with the cut that has the larger replicas and the loop zero (xcg 40u square, xrz
0.5u/160u). Slow is ss, 0.57 V, 0 C with wcs resistors, and fast is ff, 0.66 V, 70 C
with bcs resistors.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| gmb of an input device at vcmref (uS) | 12.54 | 11.73 | 13.50 | 12.6 at tt |
| replicas' prediction, 2 (IB - IA)/dV (uS) | 12.78 | 11.92 | 13.74 | |
| tracking, gmb against the prediction (%) | -1.85 | -1.55 | -1.74 | |
| gmb Rt4 / 4 | 0.990 | 1.014 | 0.967 | |
| vbp (V) | 0.152 | 0.069 | 0.284 | |
| bias current, start-up included (uA) | 9.84 | 7.95 | 12.8 | 12 at tt |
| current into vcmref (pA) | 4.2 | 0.6 | 32 | 1000 |
| start-up leftover (% of the bias current) | 0.14 | 0.07 | 0.24 | 1 |
| vcb - vcmref (mV) | -1.04 | -1.40 | 0.79 | |
| t_settle_us, 10 us ramp, vcmref 0.2 pF | 19.0 | 17.4 | 60 (section 8) | 15 |
| t_settle_us, vcmref 1 pF | 29.1 | 29.2 | 29.2 | |
| t_settle_us, start-up branch cut | 60 | 60 | 60 | must fail |
| bias current, start-up branch cut (uA) | 0.020 | 0.003 | 0.25 | |
| bias_pm: pm_deg | 68.7 | 69.1 | 67.1 | 50 |
| bias_pm: ugf (kHz) | 107 | 77 | 116 | |
| bias_pm: dc_gain_db | 22.3 | 22.0 | 21.8 | |

At fast process, 70 C, 0.57 V (`signoff sim signoff/lpf.toml bias --corner fast`, the
row bias_pm_fast_low_supply) pm_deg is 64.1 (ugf 89 kHz). Before the loop zero, with
10u/5u replicas and a 4.1 pF MIM alone on g1, pm_deg read 62.4 / 56.6 / 67.4 and the
crossover 59 / 46 / 66 kHz.

## 3 The eight codes

The following table gives gmb of an input device (uS) at each code, each code from a
separate power-up (`signoff sim signoff/lpf.toml design_bias --corner C`, schematic, the
cut with the larger replicas and the loop zero). The figures moved by under 0.4% from
the cut with 10u/5u replicas.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Steps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.39 | 10.85 | 11.37 | 11.93 | 12.54 | 13.22 | 13.97 | 14.79 | 4.45-5.87% |
| slow | 9.75 | 10.18 | 10.65 | 11.17 | 11.73 | 12.36 | 13.04 | 13.78 | 4.37-5.69% |
| fast | 11.11 | 11.63 | 12.20 | 12.82 | 13.50 | 14.25 | 15.07 | 15.98 | 4.62-5.98% |

The taps are not geometric in gmb. The filter's cutoff goes as about gmb^1.2 at slow
and gmb^1.6 at fast, because biquad1's rppd damping (about 1.6 gmb at code 4) does not
follow the code and Q1 moves with it. Geometric taps of 7.5% in gmb stepped the cutoff
by up to 10.8% (slow), 12.4% (tt) and 13.9% (fast). The taps are now placed from the
three corners' searched cutoffs so that the steepest corner, fast, steps 7.7%. The
cutoff bench (extracted biquad1, this cut's bias) reads steps of at most 7.69% at fast,
7.19% at tt and 6.33% at slow, and codes 0 and 7 at -25.3% and +24.9% of code 4 at fast
and -23.6% and +23.2% at tt. gmb spans -17.2% to +17.9% at tt.

In the first cut of the codes one source fed the string's top end at every code, and
its drain reached vcb + 0.83 dV at code 7. The string current therefore fell 11% from
code 4 to code 7.

## 4 Mismatch

The results of
`signoff sim signoff/lpf.toml design_bias_mc --corner slow --samples 40 --at vdd=0.57`
(schematic, probes and loads without mismatch) are given in the following table.

| Figure | Value | Target |
|---|---|---|
| gmb at code 4, sigma/mean | **1.45%** | 1.5% |
| vcb - vcmref, sigma | 0.50 mV | |
| bias current, sigma | 0.16 uA | |

The target is met with 20u/10u replicas and the loop zero of section 7 (this cut). With
10u/5u replicas it read 1.66% in the whole run of the cut before. Replicas of half the
input device's area (10u/5u) doubled the variance of their threshold difference. The
steps tried, each with the same 40-sample run, are the following.

1. Buffer tail 0.3 to 1.2 uA and string sources 98 to 200 um2. gmb's sigma/mean went
   from 1.71% to 1.62%, and vcb's sigma from 1.54 to 0.56 mV.
2. dV 0.2 to 0.24 V (source W/L 0.6 of the replica's). This read 1.53%, but the steps
   at codes 6 to 7 rose to 8.27% at tt and 8.16% at slow. Not taken.
3. Larger replicas. The run was first repeated with mismatch left on one group of
   devices at a time (mm_ok=0 on the others, scratch copies of the cell). The groups
   give the following sigma/mean of gmb.

   | Group | Sigma/mean |
   |---|---|
   | replicas xma, xmb | 0.81% |
   | NMOS mirrors and sinks | 0.69% |
   | PMOS mirror xpd1, xpd2 | 0.57% |
   | mirror and sink switches xsw* | 0.35% |
   | rppd string and degeneration | 0.15% |
   | buffer | 0.08% |
   | string sources | 0.07% |
   | follower | 0.03% |
   | the rest | 0.01% |

   Their root sum of squares is 1.27% against 1.66% with every device drawn, so the
   groups do not add exactly. Two cells were then run. The first had full-size replicas
   (20u/5u), with the string current, the sources, the NMOS mirrors and the string's
   width doubled and the copies into g1 kept. The second had only the replicas at
   20u/10u (the same W/L and current, four times the area). Both met the target, with
   1.39% and 1.41%, and gmb at the codes moved by less than 0.7%. Both made the
   filter's start-up at slow slower, 35.8 us and 34.0 us against 26.4 us. With the
   first, the supply current overshot by 18% against 6.5%. bias_pm at slow fell to 52.9
   and 53.4 deg against 56.6 deg. With the first cell, a larger g1 capacitor (60u and 68u
   square against 52u) brought bias_pm back to 60.0 and 65.9 deg, but start-up stayed
   at 33.3 and 33.2 us. The replicas' gate-to-well capacitance joins vbp to the string's
   ends inside the loop, and it may cause the overshoot. That was not traced. The change
   was not taken, because it would make a binding row (startup) worse for the sake of
   the project's own row. The figures are from design_bias_mc at slow, 0.57 V,
   40 samples, startup and bias at slow (extracted biquad1), and design_bias at tt, slow
   and fast.
4. 20u/10u replicas with the loop zero of section 7, which took the start-up's tail
   from the loop's crossover. This read 1.45% (this cut's cell), with start-up at slow
   17.5 us and bias_pm at slow 69.1 deg. With 0.5u/120u for xrz, start-up at slow read
   20.0 us, and 0.5u/160u was taken. The figure depends on the samples drawn. With xrz
   written as the cell's last device, so that every other device draws what it drew
   before, the same cell read 1.39%. The figures are from design_bias_mc at slow,
   0.57 V, 40 samples, startup at tt, slow and fast, and bias and design_bias at tt,
   slow and fast.

## 5 Benches

The cell's benches are the following.

- benches/bias.sp (row bias_pm) powers the cell up from a 10 us ramp (uic). Then
  benches/bias_copy.py makes a copy of the run's own cells.spice in which every device
  with vbp on its drain, source or bulk moves to a new port vbpd, and
  benches/bias_pm.cir adds the Tian / Middlebrook double injection between vbpd and
  vbp, with the 20 input devices (20u/5u) on vbp. The gate tree of the string sources
  has vbp on its second terminal, so it stays on the gate side.
- benches/design/bias.sp (design_bias) gives the figures of section 2 and the eight
  codes, then runs the same power-up on a copy without the xsu* devices
  (benches/design/bias_nostart.cir). Settled needs the final current within 30% of
  9 uA and vcb within 50 mV of vcmref.
- benches/design/bias_mc.sp (design_bias_mc) gives gmb, the vcb offset and the current
  of one sample, 40 us after the start of the ramp.
- gmb*R uses a bench copy of the string's code-4 span (the same rppd segments) fed
  1 uA. The copy must be kept equal to xrsa7..xrsa4 and xrsb7..xrsb4.

## 6 In the filter

`signoff sim signoff/lpf.toml cmfb --corner slow` on this cut finds the powered
operating point (vbp 0.069 V, cmfb cell 11.1 uA, vcmc within 0.001 mV of the power-up
transient, cmfb_pm 85.4 deg). On the second cut the same run's operating point held vbp
at 0.185 V with 1.7 uA in the cmfb cell, because the start-up and the vbp keeper
balanced there while the follower's sink was off. The keepers and the start-up now
switch together from sd.

In the filter, the figures below came from the cut with a 98 um2 string source and a
0.3 uA buffer tail, which section 3's steps and the loop share.

- `signoff sim signoff/lpf.toml startup --corner tt` read an idle current of 118.9 uA
  and power_uw 71.3 (row power, at most 80). benches/startup_post.py holds 119 uA as
  the typical current. t_settle_us was 28.9 against the row's 20.
- `signoff sim signoff/lpf.toml cutoff --corner tt` read step_max_pct 7.83 (row
  trim_step, at most 8). The point at 0 C, 0.57 V stopped with "timestep too small" at
  7.3 us of the power-up (node vcmref_div).
- In `signoff sim signoff/lpf.toml cutoff --corner slow`, 6 of 9 points stopped
  because the operating point's vcmc (0.311 V) differed from the power-up's (0.319 V).

## 7 Start-up of the filter

Row startup holds the filter's supply current within 2% of its final value by 20 us
from the start of a 10 us supply ramp (`signoff sim signoff/lpf.toml startup --corner C`,
schematic bias, extracted biquad1). With a 4.1 pF MIM alone on g1 it read 18.9 / 26.4 /
19.4 us at tt / slow / fast and 23.9 us at fast 0.57 V (row startup_fast_low_supply).
Traces of the bench's own decks with the bias's nodes saved (scratch copies) showed two
causes.

- At fast 0.57 V the detector releases at about 9.8 us with the current at 42% of its
  final value. From there the loop's own tail sets the time. Only 15-55 nA flows into
  g1's capacitor, and the tail's time constant (about 2.5 us) matches the 57 kHz
  crossover. The follower is not slewing (xf 0.56-0.79 uA, xfs 0.81 uA).
- At slow the detector releases at about 13.8 us, before the PMOS mirror conducts (pd,
  on 1600 um2 of gate, falls at about 0.1 V/us). xnao alone then pulls g1 below its
  final value, the follower starves, and vbp slews on xfs and ends 7 mV low, which is
  the 6.5% overshoot.

The loop's crossover is the lever for the first, and damping at slow for the second.
Three changes of the g1 network were run with 10u/5u replicas, and then the cell's
network with the 20u/10u replicas of section 4. The following table gives t_settle_us
for each. The slow figures of attempts 1 and 2 come from hand runs of the bench's deck
with the cell edited in the copy.

| g1 network | tt | tt 0.57 V | slow | fast | fast 0.57 V |
|---|---|---|---|---|---|
| 4.1 pF (52u square) | 18.9 | | 26.4 | 19.4 | 23.9 |
| 1: 2.4 pF (40u square) | 22.9 | 25.3 | 33.4, peak 1.38 | 18.0 | 16.5 |
| 2: 2.4 pF and rhigh 0.5u/300u in series | 31.6 | 21.7 | 19.2, peak 1.17 | 59.7, rings 5% | 24.5 |
| 3: 2.4 pF and rhigh 0.5u/120u in series | 17.3 | 15.4 | 19.5, peak 1.19 | 15.2 | 17.4 |
| 20u/10u replicas, 2.4 pF and 0.5u/120u | | | 20.0 | 15.4 | 16.6 |
| 20u/10u replicas, 2.4 pF and 0.5u/160u (this cut) | 17.1 | 15.2 | 17.5 | 15.1 | 16.9 |
| 20u/10u replicas, 2.4 pF and 0.5u/200u | | | 14.8 | 16.0 | 23.4 |

The smaller capacitor alone speeds fast 0.57 V but lets slow overshoot by 38%. The
890 kOhm zero damps slow, but xnao's leakage through it held g1 15-18 mV under vdd on
the ramp at fast 0.57 V, so the detector never engaged, and at fast 0.66 V the current
rang. The 355 kOhm zero (attempt 3) met every point with 10u/5u replicas, and it let the
larger replicas of section 4 in. With them the zero was raised to 0.5u/160u, about
470 kOhm, which is the cell's g1 network. bias_pm rises to 67-69 deg (section 2), power
at tt is 64.8 uW, and the start-up leftover is unchanged. Other scratch variants, with
2.4 pF, were a twice larger follower sink (20.5 us at fast 0.57 V, 28.7 us at slow with
a 56% peak), faster trim gates (33.0 us at slow), and a start-up sink on pd (the loop
stalled at 40% of its current).

The faster start-up excites biquad2's common-mode ring harder. At fast 0.57 V that ring
decays with a time constant of about 65 us at code 4 (19 mV peak to peak at 180-200 us
after the ramp with the 4.1 pF network, 28 mV with attempt 3, cutoff at fast). The
command benches' power-up, against which the operating point is checked, therefore now
runs 400 us instead of 200 us (doc/failures.md).

## 8 Open

- Start-up meets row startup at every corner and at the slow crossings that the
  project's rows hold, with 0.6 us to spare at slow 70 C 0.57 V (section 11). After a
  short power cycle it misses (row startup_power_cycle, 24.1 us). Over the 27 crossings
  of the three processes at code 4 it reads 12.7-19.4 us, 18.9 us at slow 0 C 0.6 V and
  18.2 / 16.8 us at tt 70 C 0.57 / 0.6 V, which no row holds (scratch sweep of startup
  with `--at`, biquad1 extracted). With vcmref from 1 MOhm, tt 70 C read 23.6 / 22.2 us
  (datasheet, section 3). The crossings of doc/crossings.md (ss
  with bcs passives, ff with wcs) were run on the cut before section 11's changes
  (signoff/pending, crossings_startup).
- The detector latch (su, kb) carries 37 fF on kb. Without it, power-up transients at
  slow stopped on a time step, with kb the fastest node just before the stop. One of the
  80 yield runs of this cut (sample 10 at 70 C) still stopped, and it ran through when
  repeated with finer steps (doc/failures.md).
- At fast the bias current (12.7 uA) is outside design_bias's 30% window, so
  t_settle_us prints the run's length there although the cell does settle.

## 9 Runs

The cell is the third cut. The bias is on its **schematic** (cells/bias.spice) in every
figure on this page, in ngspice with the kit's models, run through `signoff sim`. No
figure is from a layout of the bias or from the model, and the filter benches run with
biquad1 extracted where they say so. Section 6 says which figures come from the filter
benches and on which cut.

## 10 Loop zero

The loop zero is built from rppd and MOS devices only. Its first form, a 0.5u/160u rhigh,
lay outside the specification's device set. The rppd xrzr1 (0.5u/689u, 350 kOhm at tt)
runs from gz to z1. From z1 to g1, the rppd xrzr2 (0.5u/600u, 305 kOhm) lies in parallel
with two MOS devices. xrzn is an NMOS of 0.5u/1u with its gate at vdd, in weak inversion
at 0.25 to 0.32 V, which gives the zero its rise at slow. xrzr2 bounds that rise where g1
sits higher, as at code 0. xrzp is a PMOS of 1.2u/1u with its gate at vss and its well at
vdd. It carries little at the operating point, but on the supply ramp, with g1 near vdd
and xrzn off, it keeps g1 at gz. Both rppd lie over an nwell tied to vdd, so that their
capacitance (about 0.1 fF per um) does not hold gz under vdd on the ramp. Their bodies
take 886 um2, against the 1600 um2 of xcg. The layout is not drawn.

With xrzr2 at 0.5u/600u the network reads 490 / 649 / 369 kOhm at tt / slow / fast,
code 4, and 659 kOhm at slow 0 C 0.66 V, from an AC run of the network alone with g1
held at the cell's own value (0.309 / 0.266 / 0.397 V, from the bias bench's operating
point). The following table is of the previous cut, with xrzr2 at 0.5u/1083u and the
PMOS-fed follower: there xrzn turned off as the supply rose, and at slow 0 C 0.66 V the
network read 808 kOhm (g1 0.394 V). The network's resistance is given in the table from an
operating point of the network alone with g1 held at the cell's own value. The values at codes 0 and 7 move g1
by vbp's shift at those codes, 25 mV.

| Point | g1 (V) | Network (kOhm) | rhigh 0.5u/160u (kOhm) |
|---|---|---|---|
| tt, code 4 | 0.306 | 519 | 518 |
| slow, code 4 | 0.251 | 725 | 689 |
| fast, code 4 | 0.407 | 374 | 352 |
| fast at 0.57 V, code 4 | 0.265 | 379 | 352 |
| slow, code 0 | 0.276 | 840 | 689 |
| slow, code 7 | 0.226 | 611 | 689 |
| fast, ramp at vdd 0.5 V | 0.40 | 389 | 352 |

The loop's figures with the network are given in the following table, from
`signoff sim signoff/lpf.toml bias --corner C` and
`signoff sim signoff/lpf.toml startup --corner C` (C = tt, slow, fast, where fast also
runs fast process at 70 C and 0.57 V). The bias is on its schematic and biquad1 is
extracted. The rhigh row of bias_pm is the same command on the cell with the rhigh. The
rhigh row of startup comes from the same runs' decks with the rhigh put back in a scratch
copy, so that both rows share the rest of the filter's netlist.

| Figure | tt | slow | fast | fast 0.57 V |
|---|---|---|---|---|
| bias_pm: pm_deg, network | 69.7 | 70.2 | 69.6 | 66.2 |
| bias_pm: pm_deg, rhigh | 68.7 | 69.1 | 67.1 | 64.1 |
| bias_pm: ugf (kHz), network | 100 | 75 | 108 | 84 |
| startup: t_settle_us, network | 17.15 | 17.68 | 15.09 | 17.79 |
| startup: t_settle_us, rhigh | 17.19 | 17.73 | 15.09 | 16.93 |
| startup: power_uw, network | 64.8 | 56.0 | 77.1 | 69.4 |

At codes 0 and 7 (scratch copies of the bias deck with the code changed) pm_deg reads
70.1 / 69.5 / 70.4 and 67.7 / 67.9 / 69.6 at tt / slow / fast, against 67.7 / 66.7 / 67.9
and 69.2 / 71.1 / 67.6 with the rhigh. design_bias at tt, slow and fast gives the same
operating point, gmb at every code and start-up leftover as a scratch copy with the rhigh,
and the copy without the start-up branch still stays off. Its own start-up time at slow
falls from 17.4 to 14.7 us, and the others move by 0.3 us at most. design_bias_mc at
slow, 0.57 V, 40 samples reads 1.498% against the row's 1.5% (1.454% with the rhigh).
With the network written as the cell's last devices the same run reads 1.393%, so the
difference comes from the samples drawn and not from the network.

An rppd alone (0.5u/1020u, 518 kOhm at tt) moves 10% over the corners. In scratch copies
of the bias and startup decks, on the filter's netlist before its present biquad2, it read
pm_deg 66.1 at slow and start-up 19.3 us at slow and 16.2 us at fast. With the rppd's
third terminal at vss, an earlier sizing of the network took 23.2 us at fast 0.57 V, and
the detector did not engage. Sections 2 to 7 give the figures of the cut with the rhigh.

## 11 Start-up over supply and temperature

Row startup and the project's rows at slow 27 C 0.57 V, 70 C 0.6 V, 0 C 0.66 V and
70 C 0.57 V, and after a short power cycle, read as follows in the whole run
(`signoff run signoff/lpf.toml`, bias on its schematic, biquad1 extracted, vcmref from
the 100 kOhm source of datasheet section 3). The figures before this section's changes
are from scratch runs of the same bench on that cell, with vcmref from 1 MOhm.

| Point | Whole run (us) | Before this section's changes (us) |
|---|---|---|
| tt / slow / fast corners | 16.0 / 18.4 / 16.5 | 17.1 / 17.7 / 15.1 |
| fast 70 C 0.57 V | 18.7 | 17.8 |
| slow 27 C 0.57 V | 18.3 | 19.9 |
| slow 70 C 0.6 V | 17.4 | 20.4 |
| slow 0 C 0.66 V | 18.4 | 27.2 |
| slow 70 C 0.57 V | 19.4 | 22.6 |
| slow corner, second ramp after 20 us at 0 V | 24.1 | 38.0 |

Three changes of the cell make the difference, besides the gm cells' hold (doc/blocks/
gm.md, section 1):

- The follower's sink (xfs, through xfd) takes a current that xrf, an rppd of
  0.5u/2300u, sets from vdd - Vgs(xfd). The previous 1u/10u PMOS source gave 2.2 times
  the current at 0.66 V that it gave at 0.57 V at slow 0 C; the follower's pole and the
  zero's weak-inversion NMOS, whose Vgs is vdd - g1, followed it, and the loop crossed
  over at 199 kHz with 47.5 deg there.
- xrzr2 at 0.5u/600u and xcg at 2.0 pF: over the 27 crossings of the three processes
  bias_pm reads 51.3-70.1 deg and the crossover 72-162 kHz (bench bias, scratch sweep
  with `--at`), against 47.5-77.3 deg and 54-199 kHz before, with vcmref from 5 MOhm.
  In the whole run bias_pm reads 61.4 / 68.2 / 57.2 deg, and 58.5 deg at fast 70 C
  0.57 V.
- The detector's pull-down xdn at 3u/2u: at 2u/2u it released later at 0.66 V, and the
  current overshot to 1.3 times its final value (21.1 us at slow 0 C 0.66 V).

design_bias_mc at slow, 0.57 V reads 1.407% (row bias_mismatch). Power at tt is
65.1 uW. The attempts that were not kept are in doc/failures.md, section 3.4.
