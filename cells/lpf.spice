* lpf: 1 MHz fourth-order Butterworth Gm-C low-pass filter, 0.57-0.66 V, IHP SG13G2.
* The level above the leaf cells (gm, cmfb, bias, biquad1, biquad2); it is not a listed
* cell, so every deck includes this file.
*
* inp, inn    differential input, common mode at vcmref
* outp, outn  differential output, common mode at vcmref; load 0.25 pF a side (counted in
*             biquad2's C2)
* vcmref      common-mode reference from outside (gates and wells only, no DC current)
* t2 t1 t0    static trim pins of the bias, code 4 (t2=1) nominal
.subckt lpf inp inn outp outn vcmref t2 t1 t0 vdd vss
* constant-gmb bias: vbp holds every input device's gmb at 12.6 uS (1/R of an rppd string)
xbias vcmref t2 t1 t0 vbp vdd vss bias
* master CMFB: vcmc sets every cell's load so that its output CM sits at vcmref
xcmfb vcmref vbp vcmc vdd vss cmfb
* first biquad, Q 0.541 (low Q first, so the high-Q section does not clip the signal)
xbq1 inp inn m1p m1n vbp vcmc vdd vss biquad1
* second biquad, Q 1.307, drives the output
xbq2 m1p m1n outp outn vbp vcmc vdd vss biquad2
.ends lpf
