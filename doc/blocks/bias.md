# bias: the constant-gmb bias

Third cut. Every figure on this page is from the **schematic** (cells/bias.spice)
in ngspice with the kit's models, run through `signoff sim`. None is from a
layout or from the model. Section 6 says which figures come from the filter
benches and on which cut.

`.subckt bias vcmref t2 t1 t0 vbp vdd vss`

The ports are listed in the following table.

| port | use |
|---|---|
| vcmref | common-mode reference, one gate of the buffer only |
| t2 t1 t0 | static trim pins, code = 4 t2 + 2 t1 + t0, code 4 nominal |
| vbp | gate of every input device, 20 gates of 100 um2 |
| vdd vss | supply |

## 1 Operation

Two replicas, xma and xmb, are half the gm cell's input device (10u/5u, W/L
ratio 1/2). They share the gate vbp and have their wells at the ends a0 and b0
of an rppd string centred on vcb, the cell's buffered copy of vcmref. The
string carries Is between the code's taps a_k and b_k, so the wells sit at
vcb + dV/2 and vcb - dV/2 with dV = Is Rt(k). The NMOS side sinks 2 Is out of IB
and compares the rest with IA:

    IB - IA = gmb_rep dV = 2 Is   ->   gmb_rep = 2/Rt,  gmb = 4/Rt

The relation holds at any inversion level. dV is about 0.2 V at every code.

Each code has its own string source (xst0..xst7) on its upper tap and its own
string sink (xsk0..xsk7) on its lower tap. The string beyond the selected taps
carries no current, so a0 and b0 sit at the taps and the wells need no switch.
Every code keeps vdd - vcb - dV/2 across its source. The source's gate is
routed from vbp through a transmission-gate tree, and unselected gates are
pulled to vdd. The sinks are switched at their sources, with the same switch,
always on, in the diode and the comparison sinks.

The comparison is made at g1, a high-impedance node with a 4.1 pF MIM to vdd
(the dominant pole). An NMOS follower (xf) carries g1 down to vbp.

- The buffer is a gate-driven NMOS pair (32u/8u) with a PMOS mirror, in unity
  gain, driving the string's centre. It absorbs the difference between the
  string's source and sink currents. Its tail is 1.2 uA at tt so that this
  difference moves vcb by under 1 mV.
- The NMOS mirror units are 18u/18u (W/L 1). At W/L 20 the Is diode sat at
  77 mV at fast and the string sinks, at 0.2 V, carried 8% more than it.
- Trim (DR3): Rt(k) = Rt4 / r(k), Rt4 = 316 kOhm at tt, with r = 0.826 0.863
  0.905 0.950 1 1.055 1.115 1.181 for codes 0-7 (section 3).
- Off state and start-up (DR9): a detector (xdp, xdq, xdn) holds su high while
  na carries no current, and sd is its buffered copy. While sd is high the
  keepers hold g1 and vbp at vdd and the follower's sink is off, so the
  zero-current state is a defined state. The start-up branch (the devices named
  xsu*) then pulls g1 and vbp down. Both of its devices are current-limited
  (0.5u/2u on vbp, 0.15u/14u on g1), so that g1 comes down at about 0.1 V/us
  at tt and vbp follows it and reaches its value from above. The detector sees
  IA only through na, a node of some 10 pF, and releases late. With the
  earlier hard pulls (2u/0.5u and 1u/1u) g1 and vbp reached 0 V before the
  release. Once na carries current, sd falls, xdq turns off, and only the weak
  xdp stays on.

The reasons for each size are beside the devices in cells/bias.spice.

## 2 Figures at code 4

Commands: `signoff sim signoff/lpf.toml design_bias --corner tt` (slow, fast)
and `signoff sim signoff/lpf.toml bias --corner tt` (slow, fast), schematic;
the design_bias figures are from the cut with the retuned taps and kb's capacitor,
the bias_pm figures from the cut before. Slow is ss, 0.57 V, 0 C with wcs resistors, fast is ff, 0.66 V, 70 C with bcs
resistors. The figures are given in the following table.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| gmb of an input device at vcmref (uS) | 12.56 | 11.77 | 13.45 | 12.6 at tt |
| replicas' prediction, 2 (IB - IA)/dV (uS) | 12.77 | 11.91 | 13.71 | |
| tracking, gmb against the prediction (%) | -1.72 | -1.24 | -1.91 | |
| gmb Rt4 / 4 | 0.991 | 1.017 | 0.963 | |
| vbp (V) | 0.152 | 0.069 | 0.285 | |
| bias current, start-up included (uA) | 9.83 | 7.94 | 12.7 | 12 at tt |
| current into vcmref (pA) | 4.2 | 0.6 | 32 | 1000 |
| start-up leftover (% of the bias current) | 0.14 | 0.07 | 0.24 | 1 |
| vcb - vcmref (mV) | -1.04 | -1.40 | 0.72 | |
| t_settle_us, 10 us ramp, vcmref 0.2 pF | 22.0 | 24.9 | 60 (see 7) | 15 |
| t_settle_us, vcmref 1 pF | 30.5 | 33.0 | 31.2 | |
| t_settle_us, start-up branch cut | 60 | 60 | 60 | must fail |
| bias current, start-up branch cut (uA) | 0.019 | 0.003 | 0.25 | |
| bias_pm: pm_deg | 62.4 | 56.6 | 67.4 | 50 |
| bias_pm: ugf (kHz) | 59 | 46 | 66 | |
| bias_pm: dc_gain_db | 22.3 | 22.0 | 21.8 | |

At fast process, 70 C, 0.57 V (`signoff sim signoff/lpf.toml bias --corner fast`,
the row bias_pm_fast_low_supply) pm_deg is 64.2 (ugf 57 kHz).

## 3 The eight codes

design_bias measures gmb of an input device (uS), each code from its own
power-up (`signoff sim signoff/lpf.toml design_bias --corner C`, schematic, the
cut with the retuned taps). The codes are given in the following table.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | steps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.40 | 10.86 | 11.38 | 11.94 | 12.56 | 13.24 | 13.99 | 14.81 | 4.44-5.88% |
| slow | 9.79 | 10.21 | 10.69 | 11.21 | 11.78 | 12.41 | 13.08 | 13.80 | 4.37-5.54% |
| fast | 11.08 | 11.59 | 12.16 | 12.78 | 13.45 | 14.20 | 15.02 | 15.91 | 4.61-5.97% |

The taps are not geometric in gmb. The filter's cutoff goes as about gmb^1.2 at
slow and gmb^1.6 at fast, because biquad1's rppd damping (about 1.6 gmb at code
4) does not follow the code and Q1 moves with it. Geometric taps of 7.5% in gmb
stepped the cutoff by up to 10.8% (slow), 12.4% (tt) and 13.9% (fast). The taps
are now placed from the three corners' searched cutoffs so that the steepest
corner, fast, steps 7.7%. The cutoff bench (extracted biquad1) reads steps of
at most 7.69% at fast, 7.21% at tt and 6.37% at slow, and codes 0 and 7 at
-25.3% and +24.9% of code 4 at fast and -23.6% and +23.2% at tt. gmb spans
-17.2% to +17.9% at tt.

In the first cut of the codes one source fed the string's top end at every
code, and its drain reached vcb + 0.83 dV at code 7: the string current fell 11%
from code 4 to code 7.

## 4 Mismatch

`signoff sim signoff/lpf.toml design_bias_mc --corner slow --samples 40 --at vdd=0.57`
(schematic, probes and loads without mismatch). The results are given in the
following table.

| figure | value | target |
|---|---|---|
| gmb at code 4, sigma/mean | **1.62%** | 1.5% |
| vcb - vcmref, sigma | 0.56 mV | |
| bias current, sigma | 0.18 uA | |

The target is missed (section 8). Half-size replicas double the variance of
their threshold difference. Two steps were tried, each with the same 40-sample
run:
1. Buffer tail 0.3 to 1.2 uA and string sources 98 to 200 um2: 1.71% to 1.62%,
   vcb sigma 1.54 to 0.56 mV.
2. dV 0.2 to 0.24 V (source W/L 0.6 of the replica's): 1.53%, but the steps at
   codes 6 to 7 rose to 8.27% at tt and 8.16% at slow. Not taken.
3. Larger replicas. The run was first repeated with mismatch left on one group of
   devices at a time (mm_ok=0 on the others, scratch copies of the cell). The
   groups give the following sigma/mean of gmb.

   | group | sigma/mean |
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

   Their root sum of squares is 1.27% against 1.66% with every device drawn, so
   the groups do not add exactly. Two cells were then run. The first had full-size
   replicas (20u/5u) with the string current, the sources, the NMOS mirrors and
   the string's width doubled and the copies into g1 kept. The second had only the
   replicas at 20u/10u (the same W/L and current, four times the area). Both
   met the target, with 1.39% and 1.41%. gmb at the codes moved by less than 0.7%.
   Both made the filter's start-up at slow slower, 35.8 us and 34.0 us against
   26.4 us. With the first, the supply current overshot by 18% against 6.5%. bias_pm at
   slow fell to 52.9 and 53.4 deg against 56.6 deg. With the first cell, a
   larger g1 capacitor (60u and 68u square against 52u) brought bias_pm back to
   60.0 and 65.9 deg, but start-up stayed at 33.3 and 33.2 us. The replicas'
   gate-to-well capacitance joins vbp to the string's ends inside the loop, and
   it may cause the overshoot. That was not traced. Not taken, because a binding
   row (startup) would become worse for the project's own row. Runs:
   design_bias_mc at slow, 0.57 V, 40 samples; startup and bias at slow
   (extracted biquad1); design_bias at tt, slow and fast.

## 5 Benches

- benches/bias.sp (row bias_pm): powers the cell up from a 10 us ramp (uic),
  then benches/bias_copy.py makes a copy of the run's own cells.spice in which
  every device with vbp on its drain, source or bulk moves to a new port vbpd,
  and benches/bias_pm.cir adds the Tian / Middlebrook double injection between
  vbpd and vbp, with the 20 input devices (20u/5u) on vbp. The gate tree of the
  string sources has vbp on its second terminal, so it stays on the gate side.
- benches/design/bias.sp (design_bias): the figures of section 2, the eight
  codes, then the same power-up on a copy without the xsu* devices
  (benches/design/bias_nostart.cir). Settled needs the final current within 30%
  of 9 uA and vcb within 50 mV of vcmref.
- benches/design/bias_mc.sp (design_bias_mc): gmb, vcb offset and current of
  one sample, 40 us after the start of the ramp.
- gmb*R uses a bench copy of the string's code-4 span (same rppd segments) fed
  1 uA; it must be kept equal to xrsa7..xrsa4 and xrsb7..xrsb4.

## 6 In the filter

`signoff sim signoff/lpf.toml cmfb --corner slow` on this cut finds the powered
operating point (vbp 0.069 V, cmfb cell 11.1 uA, vcmc within 0.001 mV of the
power-up transient, cmfb_pm 85.4 deg). On the second cut the same run's
operating point held vbp at 0.185 V with 1.7 uA in the cmfb cell: the start-up
and the vbp keeper balanced there while the follower's sink was off. The keepers
and the start-up now switch together from sd.

On the filter the figures below came from the cut with a 98 um2 string source
and a 0.3 uA buffer tail, which section 3's steps and the loop share.

- `signoff sim signoff/lpf.toml startup --corner tt`: idle current 118.9 uA,
  power_uw 71.3 (row power, at most 80). benches/startup_post.py holds 119 uA as
  the typical current. t_settle_us is 28.9 against the row's 20.
- `signoff sim signoff/lpf.toml cutoff --corner tt`: step_max_pct 7.83 (row
  trim_step, at most 8). The point at 0 C, 0.57 V stopped with "timestep too
  small" at 7.3 us of the power-up (node vcmref_div).
- `signoff sim signoff/lpf.toml cutoff --corner slow`: 6 of 9 points stopped
  because the operating point's vcmc (0.311 V) differed from the power-up's
  (0.319 V).

## 7 Start-up of the filter

`signoff sim signoff/lpf.toml startup --corner tt` (slow, fast; each run also
holds the 0.57 V point), schematic, on the work tree's filter cells of this
cut. The older start-up (2u/0.5u and 1u/1u) was run on the same filter cells
from a scratch copy of the run's netlist for comparison. The results are given
in the following table.

| figure | tt | tt 0.57 V | slow | fast | fast 0.57 V |
|---|---|---|---|---|---|
| t_settle_us, this cut | 15.3 | 19.7 | 36.6 | 20.8 | 23.0 |
| t_settle_us, older start-up | 25.4 | | | 19.9 | 18.9 |
| peak over final supply current, this cut | 1.01 | | 1.03 | 1.10 | 1.00 |
| peak over final supply current, older start-up | 2.45 | | | 2.85 | 2.10 |
| power_uw, this cut | 72.5 | 69.8 | 60.7 | 85.4 | 77.3 |

At tt vbp comes down to 0.152 V without undershoot and is within 5 mV of it
from 14.3 us. At slow it undershoots by 8 mV (0.061 V against 0.069 V) and is
within 5 mV from 25.8 us; the rest of the 36.6 us is the filter's output CM,
18 mV from vcmref at the end of the run. At fast the current now approaches
from below, and the loop's own tail (a time constant of about 3 us) sets the
settling.

`signoff sim signoff/lpf.toml bias` gives pm_deg 62.4 (tt), 56.6 (slow), 68.4
(fast) and 64.9 at fast 0.57 V on this cut. design_bias at tt gives a start-up
leftover of 0.14%, 0.019 uA with the start-up branch cut (t_settle_nostart_us
60, as it must) and the codes of section 3 unchanged.

## 8 Open

- Mismatch 1.62% against 1.5% (section 4).
- Start-up on the filter (section 7) misses the row's 20 us at slow (26.4 us in the
  whole run of this cut, with the retuned taps, kb's capacitor and the cells' hold
  gates at 16u; 36.6 us in section 7's run) and fast 0.57 V (23.9 us); fast reads
  19.4 us. The detector engages only from about 0.5 V of supply at slow, and the
  loop's crossover (46-66 kHz) sets a tail once the start-up is released: at slow
  the supply current is within 2% at about 19 us, overshoots by 6.5% at 22 us and
  settles at 26.4 us. g1's capacitor at 46u and 60u square, against 52u, gave 30.2 and
  27.6 us at slow (startup at slow, extracted biquad1, scratch copies of the cell), so
  52u is kept.
- The detector latch (su, kb) carries 37 fF on kb: without it power-up transients
  at slow stopped on a time step, with kb the fastest node just before the stop. Four of the 80 yield runs
  still stop there and run through when repeated with finer steps (doc/failures.md).
- At fast the bias current (12.7 uA) is outside design_bias's 30% window, so
  t_settle_us prints the run's length there although the cell does settle.
- The cutoff bench's failures of section 6.
