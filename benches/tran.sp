tran: the whole circuit from power-up, two equal tones at 100 kHz and 5 MHz (code 4)
* Supply ramp 0 -> vdd in 10 us from 0 V (uic); the tones start at 20 us; the post
* (benches/tran_post.py) takes each tone's output over 40-60 us (whole periods of both)
* and prints selectivity_db = G(100 kHz) - G(5 MHz) and the nodes' CM errors (DR10).
.include cells/lpf.spice
.include benches/fixture.inc
vbsup vb 0 dc {vdd} pwl(0 0 10u {vdd})
vddip vdd 0 dc {vdd} pwl(0 0 10u {vdd})
* 50 mV peak differential each
vsig1 sig s1 dc 0 sin(0 0.05 100k 20u)
vsig2 s1 0 dc 0 sin(0 0.05 5Meg 20u)
.control
set num_threads=1
tran 2n 60u 0 2n uic
write tran.raw v(xdut.xbq1.ap) v(xdut.xbq1.an) v(xdut.m1p) v(xdut.m1n) v(xdut.xbq2.ap) v(xdut.xbq2.an) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc) v(vcmref) v(vdd) v(inp) v(inn)
.endc
.end
