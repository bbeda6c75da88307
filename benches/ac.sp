ac: the filter's DC gain at the mid trim code (code 4), signed
* Operating point checked against a power-up transient by the post (DR10); the post
* (benches/ac_post.py) prints gain_db, and fails an inverted filter with a message (DR7).
.include cells/lpf.spice
.include benches/fixture.inc
vbsup vb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddip vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vsig sig 0 dc 0 ac 1
.control
set num_threads=1
optran 1 1 1 0.5u 300u 20u
op
write ac_op.raw v(xdut.xbq1.ap) v(xdut.xbq1.an) v(xdut.m1p) v(xdut.m1n) v(xdut.xbq2.ap) v(xdut.xbq2.an) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc) v(vcmref) v(vdd)
ac dec 40 1k 20Meg
write ac_ac.raw v(outp) v(outn) v(inp) v(inn)
* the command benches' power-up (benches/lpfbench.py, powerup_lines): keep the two alike
let vdd_dc = @vddip[dc]
alter @vddip[pwl] = [ 0 0 1e-5 $&vdd_dc ]
alter @vbsup[pwl] = [ 0 0 1e-5 $&vdd_dc ]
tran 20n 400u 0 0.5u uic
write ac_pu.raw v(xdut.xbq1.ap) v(xdut.xbq1.an) v(xdut.m1p) v(xdut.m1n) v(xdut.xbq2.ap) v(xdut.xbq2.an) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc) v(vcmref) v(vdd)
.endc
.end
