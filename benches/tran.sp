tran: the whole circuit from power-up, two equal tones at 100 kHz and 5 MHz (code 4)
******************************************************************************
* tran.sp  two tones from power-up, selectivity and node CMs
******************************************************************************
.include cells/lpf.spice
.include benches/fixture.inc
* supplies ramped from 0 V in 10 us, every node from 0 V (uic)
vbsup vb 0 dc {vdd} pwl(0 0 10u {vdd})
vddip vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* tones from 20 us, 50 mV peak differential each
vsig1 sig s1 dc 0 sin(0 0.05 100k 20u)
vsig2 s1 0 dc 0 sin(0 0.05 5Meg 20u)
.control
set num_threads=1
tran 2n 60u 0 2n uic
write tran.raw v(xdut.xbq1.ap) v(xdut.xbq1.an) v(xdut.m1p) v(xdut.m1n) v(xdut.xbq2.ap) v(xdut.xbq2.an) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc) v(vcmref) v(vdd) v(inp) v(inn)
.endc
.end
