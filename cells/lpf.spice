******************************************************************************
* lpf.spice  1 MHz fourth-order Butterworth Gm-C low-pass, top level
******************************************************************************
* Not a listed sign-off cell, so every deck includes this file.
.subckt lpf inp inn outp outn vcmref t2 t1 t0 vdd vss
* constant-gmb bias: vbp holds every input device's gmb at 12.6 uS (1/R of an rppd string)
* Static trim pins t2 t1 t0, code 4 (t2=1) nominal. vcmref feeds gates and wells only.
xbias vcmref t2 t1 t0 vbp vdd vss bias
* master CMFB: vcmc sets every cell's load so that its output CM sits at vcmref
xcmfb vcmref vbp vcmc vdd vss cmfb
* first biquad, Q 0.541 (low Q first, so the high-Q section does not clip the signal)
xbq1 inp inn m1p m1n vbp vcmc vdd vss biquad1
* second biquad, Q 1.307, drives the output (its C2 counts the 0.25 pF load a side)
xbq2 m1p m1n outp outn vbp vcmc vdd vss biquad2
.ends lpf
