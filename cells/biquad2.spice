* biquad2: second section of the 1 MHz Butterworth filter, Q 1.307, fo 1 MHz.
* Four equal gm cells and two capacitors a side (per side to vss):
*   node A (ap/an): C1, fed by Gm1 (input) and Gm4 (feedback from B), damped by Gm2
*   node B (outp/outn): C2, fed by Gm3 (from A)
*   fo = gmb / (2 pi sqrt(C1 C2)), Q = sqrt(C1 / C2), DC gain = Gm1 / Gm4 = 1 (non-inverting)
* Its output pair is the filter's output.
* Each C is the node's total. Lossless, C1 = 2.61 pF and C2 = 1.53 pF a side for
* gmb = 12.6 uS. With the node losses of this first-cut cell (go about 0.068 gmb a cell at
* tt, three cells on A, one on B) the totals that keep fo = 1 MHz and Q are
* C1 = 3.72 pF and C2 = 1.17 pF, solved from omega0^2 = (gm^2 + GB (gm + GA)) / (C1 C2) and
* omega0 / Q = (gm + GA) / C1 + GB / C2. The MIM part is the total less the node's device
* parasitics (the cells' feed-forward sense capacitors, drains, input wells) and wires, and
* at B less the 0.25 pF load of the next stage (DR5), as fitted in situ by
* benches/design/biquad.py at tt.
.subckt biquad2 inp inn outp outn vbp vcmc vdd vss
* Gm1: input -> A
x1 inp inn ap an vbp vcmc vdd vss gm
* Gm2: A -> A, inverted: the damping (sets Q with C1/C2)
x2 an ap ap an vbp vcmc vdd vss gm
* Gm3: A -> B
x3 ap an outp outn vbp vcmc vdd vss gm
* Gm4: B -> A, inverted: the feedback that closes the resonator
x4 outn outp ap an vbp vcmc vdd vss gm
* C1 MIM a side: 2.63 pF of a 3.72 pF node total (three cells' outputs and two wells:
* about 1.10 pF at tt)
xc1p ap vss cap_cmim w=41.8u l=41.8u
xc1n an vss cap_cmim w=41.8u l=41.8u
* C2 MIM a side: 0.494 pF of a 1.17 pF node total (one cell's output, one well and the
* 0.25 pF load of the next stage: about 0.67 pF at tt)
xc2p outp vss cap_cmim w=18.1u l=18.1u
xc2n outn vss cap_cmim w=18.1u l=18.1u
* estimated wire loads
xwap ap vss cparasitic c=10f
xwan an vss cparasitic c=10f
xwbp outp vss cparasitic c=10f
xwbn outn vss cparasitic c=10f
.ends biquad2
