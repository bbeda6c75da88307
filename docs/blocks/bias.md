# bias: the constant-gmb bias

First cut. Every figure on this page is from the **schematic** (cells/bias.spice)
in ngspice with the kit's models, run through `signoff sim`; nothing here is from
a layout or from the model. The benches: benches/bias.sp (row bias_pm),
benches/design/bias.sp (design_bias), benches/design/bias_mc.sp (design_bias_mc,
mismatch), with benches/bias_copy.py, benches/bias_pm.cir and
benches/design/bias_nostart.cir (see "Benches").

`.subckt bias vcmref t2 t1 t0 vbp vdd vss`

## How it works

Two replicas of the input device, xma and xmb (each half of a gm input device:
two 4u/2u fingers, source vdd, gate vbp, so the filter's current density and
inversion level), have their wells at vcb + dV/2 and vcb - dV/2. vcb is the
cell's own buffered copy of vcmref; dV = Is Rt is the drop across the selected
taps of an rppd string that carries Is (about 0.95 uA) from xms_top. The NMOS
side subtracts a copy of Is from IB and compares the rest with IA; the
difference, through a 1:2 NMOS mirror and a PMOS mirror, integrates on vbp:

    IB - IA = gmb_rep dV = Is   ->   gmb_rep = 1/Rt,   gmb (input device) = 2/Rt

The relation holds at any inversion level (the bulk beta multiplier's ln(K)/R
holds only in weak inversion, DR2). The secant over dV (0.16 V at code 4) stands
for the slope at vcb within about 1%. vbp rises when IB - Is > IA (gmb above
2/Rt): negative feedback with one high-impedance node, vbp, which carries the
filter's 6 pF and a 2 pF MIM to vdd.

- vcmref meets one gate (the buffer's input): 0.17-2.7 pA into the pin.
- Buffer: NMOS pair (16u/4u) with a PMOS mirror (16u/4u), tail 0.6 uA; it drives
  the string's centre and absorbs the difference between the string's top and
  bottom currents. Gate-driven, because a bulk-driven pair's offset would be
  magnified by 1/(n-1), about 6.7, and gmb moves about 0.4% per mV of vcb.
- Trim (DR3): taps a0..a7 above the centre and b0..b7 below it, at
  Rt(k)/2 = Rt4 1.07^(4-k) / 2 (Rt4 = 160.5 kOhm at tt); two 8-to-1 trees of
  transmission gates (NMOS 2u/0.13u, PMOS 4u/0.13u, three in series) put the
  selected pair on the two wells, which take no DC current; three inverters make
  the complements. The switches' RC is inside the loop that bias_pm measures.
- Start-up (DR9): the devices named xsu*. With no current, ns is at 0 V, a weak
  PMOS (0.15u/20u, gate at vss) pulls su high and xsu1 pulls vbp down; once Is
  flows, xsu3 holds su near 0 V and only the weak PMOS's current stays.
- 2 pF MIM (36u x 36u) from vdd to vbp: vbp follows the supply, which holds the
  input devices' |Vgs| through supply steps and keeps the zero-current state at
  power-up, which the start-up branch then leaves.
- Current at tt (design_bias, device currents from a scratch copy of its run):
  IA 1.37, IB 2.32, Is 0.90 twice (string and its NMOS reference), the vbp
  mirrors 0.71 twice, buffer about 0.6: 7.53 uA.
- The reasons for each size are beside the devices in cells/bias.spice.

## Figures at code 4

Commands: `signoff sim signoff/lpf.toml bias --corner C` and
`signoff sim signoff/lpf.toml design_bias --corner C` for C = tt, slow, fast
(schematic).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| gmb of an input device at vcmref (uS) | 12.61 | 11.79 | 13.64 | 12.6 +/- 3% at tt |
| gmb * Rt4 / 2 | 1.012 | 1.037 | 0.993 | |
| bias current, start-up included (uA) | 7.53 | 6.47 | 8.50 | 10 |
| current into vcmref (pA) | 0.69 | 0.17 | 2.7 | 1000 at 70 C |
| start-up branch leftover (% of the bias current) | 0.37 | 0.17 | 0.72 | 1 |
| vcb - vcmref (mV) | -2.2 | +2.1 | -4.6 | |
| t_settle_us, 10 us ramp, vcmref 5 MOhm with 0.2 pF | 15.7 | 18.7 | 17.3 | 20 |
| t_settle_us, vcmref 5 MOhm with 1 pF | 27.7 | 21.4 | 28.4 | 20 (not met) |
| t_settle_us with the start-up branch cut | 59.3 | 60 | 18.9 | must fail |
| bias_pm: pm_deg | 91.0 | 82.5 | 91.6 | 50 |
| bias_pm: ugf (kHz) | 78 | 64 | 85 | |
| bias_pm: dc_gain_db | 19.3 | 18.8 | 18.8 | |

The slow and fast rows are at their corners' points (0.57 V, 0 C and 0.66 V,
70 C); gmb at code 4 moves with process as Rt does, which the trim takes out.

## gmb * R over supply and temperature

gmb * Rt4 / 2 at code 4, each process at 0.57 and 0.66 V, 0 and 70 C
(`signoff sim signoff/lpf.toml design_bias --corner C --at vdd=V --at temp=T`,
schematic), with the point at the corner's own conditions:

| process | 0.57 V 0 C | 0.57 V 70 C | 0.66 V 0 C | 0.66 V 70 C | corner point | spread |
|---|---|---|---|---|---|---|
| tt | 1.0223 | 1.0065 | 1.0095 | 0.9955 | 1.012 (0.6 V 27 C) | +/-1.35% |
| ss | 1.0366 | 1.0215 | 1.0235 | 1.0081 | | +/-1.4% |
| ff | 1.0132 | 1.0039 | 0.9992 | 0.9934 | | +/-1.0% |

Within +/-1.5% at each process, with little to spare. Most of the spread
follows the buffer's offset (vcb moves -4.6 to +2.1 mV over the points).

## The eight codes

design_bias, gmb of an input device (uS), each code from its own power-up:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | steps |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.41 | 10.12 | 10.89 | 11.72 | 12.61 | 13.56 | 14.55 | 15.57 | 7.00-7.60% |
| slow | 8.82 | 9.49 | 10.20 | 10.98 | 11.79 | 12.66 | 13.58 | 14.62 | 7.31-7.65% |
| fast | 10.26 | 11.00 | 11.81 | 12.69 | 13.64 | 14.67 | 15.79 | 17.00 | 7.18-7.64% |

Monotonic, every step under 8%; codes 0 and 7 sit at -25.4% and +23.5% of code 4
at tt. The taps are drawn at 7% (not 6.5%) to reach the +21% that the slow
corner needs; the residual after trim is then up to half a step, 3.8%.

## Mismatch

Held by the project's row bias_mismatch (signoff/lpf.toml: sigma/mean at most 0.02, the
same 40 samples), listed in signoff/pending while missed.

`signoff sim signoff/lpf.toml design_bias_mc --corner slow --samples 40 --at vdd=0.57`
(schematic; probes and loads without mismatch, so only the bias cell's devices
draw): gmb at code 4 mean 11.79 uS, sigma 0.431 uS, **sigma/mean 3.7%** against
a 2% share. vcb - vcmref sigma 1.9 mV; bias current sigma 0.27 uA.

Why: the replicas' threshold difference acts through 1/(n-1), about 6.7, on dV.
Half-size replicas (16 um2 each, 2.2 mV um for the kit's PMOS) give about 0.8 mV
of threshold difference, or 3.4% of gmb at dV = 0.16 V; the NMOS mirrors (64 um2
a unit) and the buffer's offset add the rest. For 2% the replicas need about
44 um2 each at this dV (1.4 input devices each, about 10 uA in the two replicas
alone against the cell's 10 uA budget; today IA + IB = 3.7 uA at tt), or dV near 0.26 V, which the string top's headroom at 0.57 V
(xms_top's drain at vcb + dV(code 0)/2) does not leave with this source. Open.

Attempts, each with the same 40-sample run:
1. NMOS mirror units 4u/4u (16 um2): sigma/mean 5.4%, vcb sigma 3.9 mV.
2. NMOS units 8u/8u (64 um2), the present cell: 3.7%, vcb sigma 1.9 mV.
3. dV 0.16 -> 0.21 V (comparison current 4/3 of Is, string 4/3 longer), in a
   scratch copy: 3.3%, but gmb * R moved +/-1.6 to +/-1.8% over supply and
   temperature at each process (the secant's curvature grows as dV^2), and the
   fast corner's steps reached 7.98%. Not taken.

## Benches

- benches/bias.sp (row bias_pm): powers the cell up from a 10 us ramp (uic), then
  benches/bias_copy.py makes a copy of the run's own cells.spice in which the
  drains that drive vbp (xnao*, xpd2) move to a new port vbpd, and
  benches/bias_pm.cir adds the Tian / Middlebrook double injection between vbpd
  and vbp, with the 18 input devices on vbp. The copy's operating point must
  agree with the transient's vbp within 2 mV, else the run stops with an error.
  pm_deg = -180 where the DC loop gain has the positive-feedback sign.
- benches/design/bias.sp (design_bias): the figures above, then the eight codes,
  then the same power-up on a copy without the xsu* devices
  (benches/design/bias_nostart.cir).
- benches/design/bias_mc.sp (design_bias_mc): gmb, vcb offset and current of one
  sample.
- gmb*R uses a bench copy of the string's code-4 span (same rppd segments) fed
  1 uA; it must be kept equal to the cell's segments xrsa7..xrsa4, xrsb7..xrsb4.

## Open

- The filter's cutoff follows gmb less at the upper codes, where the cells carry
  more current and lose more: on the whole filter (cutoff bench's search, 0.6 V,
  27 C, schematic, `signoff run signoff/lpf.toml`) code 7 gives +19.8% at tt,
  +10.3% at slow and +24.4% at fast, and fast's lower steps reach 8.1%
  (signoff/pending, trim_span).
- Mismatch: sigma/mean 3.7% at slow, 0.57 V, against the 2% share (above).
- Start-up with the filter fixture's vcmref (5 MOhm, 1 pF): 21-28 us, over 20 us.
  vcmref's own 5 us time constant holds the current off its final value (the
  filter's current density follows the well voltage); with 0.2 pF the cell
  settles in 16-19 us.
- With the start-up branch cut, the cell still starts at fast (leakage, 19 us);
  the failing run shows at tt and slow only.
- The replicas' drains sit at 0.12-0.23 V (the NMOS diodes), the filter's at
  about vdd/2: a fixed ratio at each process, taken out by the trim.
- vcb offset -4.6 to +2.1 mV over the corners: the string's top and bottom
  currents still differ by a few percent.
