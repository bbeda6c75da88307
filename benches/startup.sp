startup: bias start-up and output settling from a 10 us supply ramp from 0 V, then idle power (code 4)
******************************************************************************
* startup.sp  bias start-up, output settling and idle power
******************************************************************************
.include cells/lpf.spice
.include benches/fixture.inc
* bench and IP supplies ramped together, every node from 0 V (uic)
vbsup vb 0 dc {vdd} pwl(0 0 10u {vdd})
vddip vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsig sig 0 dc 0
.control
set num_threads=1
tran 20n 100u 0 20n uic
write startup.raw i(vddip) i(vrefpin) v(vdd) v(vcmref) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc)
.endc
.end
