# biquad1 layout

## 1 Design

biquad1 is drawn by one Magic script, layout/biquad1.tcl, from the kit's device generators
(sg13_lv_pmos, sg13_lv_nmos, cap_cmim, rppd). `make layout` runs it and writes
build/layout/biquad1.gds, which signoff/biquad1.toml judges and signoff/lpf.toml
simulates, extracted with its wiring capacitance, in place of biquad1's schematic. The
script places and wires this block only. Its device table is the gm cell's and
biquad1's schematic written out (name, model, w, l, fingers and terminal nets), and its
row table gives where each device stands.

The four gm cells (x3 and x4 on node B, the damping cell x2, the input cell x1) are tiles
side by side. Each tile holds rows of devices, split by a column of Metal4 spines into a
left and a right part that are mirror images for the differential pairs. The rows that
carry the cell's ports stand nearest the bus, so that their spines are short. The
capacitor units and the damping resistor RD stand under the bus at the block's left end.

## 2 Devices and matching

The bulk-driven input pair of each gm (M1 and M2) is drawn as halves in
the order M1 M2 | M2 M1, a common centroid about the tile's centre line. Each half stands
in its own n-well, ringed by its n-tap on the input net, with a dummy gate at each end
whose gate and outer diffusion are tied to the neighbouring source (vdd). The
loss-cancelling devices M7 and M8, whose wells are the outputs, stand in wells of their
own at mirrored places beside the pair. The loads M3b and M4b are halves in the same
order, and M3a/M4a and M5/M6 stand at mirrored places. Every NMOS has its own substrate ring,
which keeps every N+ diffusion within the latch-up distance of a tie (LU.b).

The power-up hold (XH1-XH4, XDP, XIN, XIP and its MIM XCD) stands in one row with the
feed-forward capacitors, under the sense strings. XH1, XH3 and CFP stand left of the
spines, and CFN, XCD, XH4, XH2 and XDP right of them.

## 3 Capacitors and resistor

The capacitor array holds C1 and C2 of both sides as units of one size. The script
chooses the fewest units of one size that bring both C1 and C2 within 0.6% of the
schematic's area (lvs allows 1%). With C1 and C2 both 9.48 x 9.48 um a side on the
schematic, that is one unit of 9.48 x 9.48 um each, four MIMs in all. The gm cells'
feed-forward capacitors (CFP, CFN) and the hold's delay capacitor (CD) are single units
in each tile.

RD, the damping resistor across node A (rppd, w = 1 um, l = 386 um), is drawn as 16
segments of 24.1 um side by side in one substrate ring, joined in series at alternate
ends. Magic writes the kit's rppd without its EXTBlock layer, without which the
extraction sees no device. layout/extblock.py adds the layer over each resistor body
after the script has written the GDS (`make layout` runs both).

## 4 Routing

Every device terminal drops on Metal2 to one Metal3 track of its net in the channel under
its row, and a capacitor's plates drop on Metal4. A net's Metal4 spine in its tile joins its
tracks, and a net of several tiles or of the array, and every port, is joined on the bus
under the tiles. The bus tracks are 2 um apart and ordered so that neither differential
pair is on neighbouring tracks. The ports are labelled on Metal3 at the bus's left end.
Gates shorter than 1 um (XH1-XH4 at 0.13 um, XIN and XIP at 0.5 um) are drawn with one
finger. Their gate contact sits at the top, too near their diffusion's drops for a drop
beside it, so the gate's drop goes up to the channel above and the diffusion's vias
cover only each column's middle. Two or four fingers of a 0.13 um gate left 64-128
Metal2 spacing errors (M2.b) between the fingers' drops.

## 5 Sign-off checks

The results of the whole `signoff run signoff/biquad1.toml` of this cut are given in
the following table (extracted layout, with the bias, cmfb and biquad2 of bench bq1's
fixture on their schematics).

| Check | Result |
|---|---|
| drc (the kit's decks, latch-up LU.b and the wide-metal spacing rules among them) | passes, 0 violations |
| lvs | passes, devices and the 8 ports match |
| pex | passes (capacitance only) |
| faults (biquad1_dropped_via, a patch on the script) | caught by lvs |
| spec, row pole | tt and fast met, slow missed (section 7) |

The block is 561.3 x 185.2 um (1.038e5 um2, figure biquad1.area_um2).

The latch-up rule LU.b and the wide-metal spacing rules are checked by the kit's decks
that signoff runs, and the project writes no script for them. The substrate
ring of every NMOS and the n-tap ring of every n-well (section 2) keep each diffusion
within the latch-up distance of a tie.

## 6 Wiring capacitance

The wiring capacitance on biquad1's signal nets of the extracted layout is given in the
following table. It is read by `python3 layout/wiring.py` from the netlist of the pex
check of the run in section 5 (build/signoff/biquad1/netlists/biquad1.spice).

| Net | Wiring (fF) | Largest share (fF) |
|---|---:|---|
| inp | 57 | vdd 30 |
| inn | 55 | vdd 24 |
| ap | 403 | vss 78 |
| an | 439 | vss 99 |
| outp | 164 | x3_sn 36 |
| outn | 182 | vss 43 |
| vbp | 358 | an 78 |
| vcmc | 138 | vss 90 |

Node A's wiring (about 420 fF a side) is more than three times its MIM (9.48 x 9.48 um,
about 135 fF). The section's Q is therefore set by the rppd damping resistor with one
damping cell, so that node A can carry the wiring (doc/design_review.rst, finding N1).

## 7 Pole frequency

The pole frequency of the extracted biquad1 is given in the following table, from
`signoff run signoff/biquad1.toml` of this cut (the bias with the loop zero and 20u/10u
replicas). Bench bq1 runs the trim search on the nominal circuit at 0.6 V, 27 C of the
corner's process, and then the pole at the corner.

| Corner | Code | fo (MHz) | fo at code 4 (MHz) | Limit (MHz) |
|---|---:|---:|---:|---|
| tt | 3 | 0.976 | 1.027 | 0.90-1.10, met |
| slow (0 C, 0.57 V) | 5 | 1.110 | 1.041 | 0.90-1.10, missed |
| fast (70 C, 0.66 V) | 1 | 0.938 | 1.086 | 0.90-1.10, met |

The taps are placed for the filter's cutoff, so the section's own pole steps 4.4-6.0%
with gmb. At slow the search at 27 C, 0.6 V reads 0.949 MHz with code 4 and 1.006 MHz
with code 5 and takes code 5. At 0 C, 0.57 V the pole then stands 10.3% higher. With
the geometric taps slow took code 5 too and read 1.139 MHz. In the run before the
hold's gates were widened to 16 um (their junctions on the outputs), code 4 read
0.977 MHz at the search point, the search took code 4, and slow read 1.073 MHz (the
same bench at slow, extracted). The row stays open (signoff/pending).

Most of the drift comes from the cells' loss. design_gm at slow gives a net loss of
0.045 gmb at 27 C, 0.6 V and 0.104 gmb at 0 C, 0.57 V. Node A carries about 2.7 gmb
(the damping cell, 2/Rd and three losses), and w0^2 = (gmb^2 + gA go)/(C1 C2)
then rises by 16%, which moves the pole by about +7.7%. This is a hand estimate
from the printed losses and was not simulated on its own. A change of biquad1 alone
cannot take the drift out, because gA is set by Q1 and the ratio C1/C2, and node A's C1 is
nearly all the cells' own capacitance. A smaller loss at slow is the cure of row
dc_gain too (doc/blocks/gm.md, section 4).

The MIMs were fitted on the schematic, and the extracted section stands 2.7% above
1 MHz at tt, code 4. Two larger MIM pairs, centring the section on its extracted
layout, were drawn and run (bq1, and the filter's cutoff and yield, extracted). Their
results are given in the following table.

| MIMs a side, C1 / C2 | fo tt / slow / fast (MHz) | filter's lowest cutoff (MHz) | lv_yield at 70 C |
|---|---|---|---|
| 9.48 / 9.48 um (this cut) | 0.976 / 1.110 / 0.938 | 0.918 (fast 70 C 0.57 V) | 39 of 40 |
| 10.905 / 9.955 um | 1.007 / 1.086 / 0.965 | 0.904 (fast 70 C 0.57 V) | 37 of 40 |
| 12.17 / 10.54 um | 0.994 / 1.070 / 0.954 | 0.897 (fast 70 C 0.57 V), missed | not run |

Each step down in biquad1's pole lowers the filter's cutoff too, so the section's pole
at slow and the filter's cutoff at fast 70 C, 0.57 V are held against each other. The
10.905 / 9.955 um pair met both, with 1.3% to spare on the pole and 0.4% on the
cutoff, but in its whole run lv_yield at slow 70 C read 37 of 40 (two samples at +5.2%
and +5.9% from the nominal circuit's cutoff, and one whose passband dips by 0.53 dB
near 40 kHz), against 39 of 40 with this cut's MIMs. The extraction numbered the
section's devices differently in the two layouts, so the two runs may not have drawn
the same mismatch samples. The difference was not traced further. Neither pair is
taken, because a binding row (lv_yield) would fail.

## 8 Open

- Row pole at slow, 1.110 MHz (section 7).
- The extraction gives one dummy PMOS the whole vdd node's p-diffusion as its source
  junction, on a signal well (signoff/pending, ext_vdd_junction).
- The floorplan is not compacted. Tiles in two rows about a central bus, the input pair
  as a cross-quad in two rows (halving the widest row) and a shorter node-A spine would
  take wiring off node A.

## 9 Layout plot

doc/plots/biquad1_layout.png is made by `make plots` (layout/plot.py through KLayout) from
build/layout/biquad1.gds, the layout of section 5.
