ac: the filter's DC gain at the mid trim code (code 4), signed
******************************************************************************
* ac.sp  signed DC gain at code 4
******************************************************************************
.include cells/lpf.spice
.include benches/fixture.inc
* supplies held at vdd until the power-up
vbsup vb 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddip vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vsig sig 0 dc 0 ac 1
.control
set num_threads=1
* operating point and response
optran 1 1 1 0.5u 300u 20u
op
write ac_op.raw v(xdut.xbq1.ap) v(xdut.xbq1.an) v(xdut.m1p) v(xdut.m1n) v(xdut.xbq2.ap) v(xdut.xbq2.an) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc) v(vcmref) v(vdd)
ac dec 40 1k 20Meg
write ac_ac.raw v(outp) v(outn) v(inp) v(inn)
* power-up for the post's operating point check (DR10): the command benches' powerup_lines
* in benches/lpfbench.py with their retry's fine steps (POWERUP_FINE_MAX_STEP_S), since a
* deck runs once. With 0.5u steps it stopped on a time step at tt, 9.1 us into the ramp.
let vdd_dc = @vddip[dc]
alter @vddip[pwl] = [ 0 0 1e-5 $&vdd_dc ]
alter @vbsup[pwl] = [ 0 0 1e-5 $&vdd_dc ]
tran 20n 120u 0 0.1u uic
write ac_pu.raw v(xdut.xbq1.ap) v(xdut.xbq1.an) v(xdut.m1p) v(xdut.m1n) v(xdut.xbq2.ap) v(xdut.xbq2.an) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc) v(vcmref) v(vdd)
.endc
.end
