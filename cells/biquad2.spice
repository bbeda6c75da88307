******************************************************************************
* biquad2.spice  second section, Q 1.307, drives the output
******************************************************************************
.subckt biquad2 inp inn outp outn vbp vcmc vdd vss

* ---- transconductors
* feed-forward capacitors of 436 fF on node A's cells and 296 fF on Gm3: with 150 fF the
* outputs' CM rang at about 60 kHz for over 100 us after power-up at tt; Gm3's are smaller
* because its outputs' swing turns them into THD (the nodes' MIMs give up what they gain)
* Gm1, input
x1 inp  inn  ap   an   vbp vcmc vdd vss gm cff=17u
* Gm2, damping
x2 an   ap   ap   an   vbp vcmc vdd vss gm cff=17u
* Gm3, A to B
x3 ap   an   outp outn vbp vcmc vdd vss gm cff=14u
* Gm4, B back to A (DC gain Gm1 / Gm4)
x4 outn outp ap   an   vbp vcmc vdd vss gm cff=17u

* ---- capacitors
* fo = gmb / (2 pi sqrt(C1 C2)), Q = sqrt(C1 / C2), C1 and C2 being node totals a side.
* The MIM parts are what the cells' own capacitance leaves (bulk inputs, drains,
* feed-forward capacitors and, on B, the 0.25 pF load of the next stage), fitted in situ
* by design_biquad at tt with cff=10u, then less the larger feed-forward capacitors
* (285 fF a cell on A, three cells, and 145 fF on B).
xc1p ap vss cap_cmim w=13.31u l=13.31u
xc1n an vss cap_cmim w=13.31u l=13.31u
xc2p outp vss cap_cmim w=18.56u l=18.56u
xc2n outn vss cap_cmim w=18.56u l=18.56u

* ---- wire loads, the cells' outputs included
xwap ap   vss cparasitic c=25f
xwan an   vss cparasitic c=25f
xwbp outp vss cparasitic c=15f
xwbn outn vss cparasitic c=15f
.ends biquad2
