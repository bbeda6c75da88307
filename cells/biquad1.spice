******************************************************************************
* biquad1.spice  first section, Q 0.541, the drawn block
******************************************************************************
.subckt biquad1 inp inn outp outn vbp vcmc vdd vss

* ---- transconductors
* Gm1, input
x1 inp  inn  ap   an   vbp vcmc vdd vss gm
* Gm2, damping
x2 an   ap   ap   an   vbp vcmc vdd vss gm
* Gm3, A to B
x3 ap   an   outp outn vbp vcmc vdd vss gm
* Gm4, B back to A (DC gain Gm1 / Gm4)
x4 outn outp ap   an   vbp vcmc vdd vss gm

* ---- damping resistor
* Q = fo 2 pi C1 / (gmb + 2/Rd). Node A carries three outputs and two bulk inputs (about
* 1.6 pF on the schematic, more when drawn), more than the 1.08 pF that one damping cell
* would need for Q 0.541, so part of the damping is a resistor.
* rppd, like the bias's string, so that it tracks 1/gmb over process and temperature;
* it does not follow the trim code, so Q moves about 12% over codes 0-7
xrd ap an vss rppd w=1u l=386u

* ---- capacitors
* fo = gmb / (2 pi sqrt(C1 C2)), C1 and C2 being node totals a side. The MIM parts are
* what the cells' own capacitance and the wiring leave.
xc1p ap vss cap_cmim w=9.48u l=9.48u
xc1n an vss cap_cmim w=9.48u l=9.48u
xc2p outp vss cap_cmim w=9.48u l=9.48u
xc2n outn vss cap_cmim w=9.48u l=9.48u
.ends biquad1
