startup_cycle: start-up after a short power cycle, second ramp from 81 us (code 4)
******************************************************************************
* startup_cycle.sp  start-up after a short power cycle
******************************************************************************
.include cells/lpf.spice
.include benches/fixture.inc
* on at 10 us, down in 1 us from 60 us, 20 us at 0 V, ramp again from 81 us
vbsup vb 0 dc {vdd} pwl(0 0 10u {vdd} 60u {vdd} 61u 0 81u 0 91u {vdd})
vddip vdd 0 dc {vdd} pwl(0 0 10u {vdd} 60u {vdd} 61u 0 81u 0 91u {vdd})
vsig sig 0 dc 0
.control
set num_threads=1
tran 20n 181u 0 20n uic
write startup.raw i(vddip) i(vrefpin) v(vdd) v(vcmref) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc)
.endc
.end
