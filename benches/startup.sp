startup: bias start-up from a 10 us supply ramp from 0 V, then idle power (code 4)
* Every node at 0 V (uic); the bench's supply and the IP's ramp together. The post
* (benches/startup_post.py) prints t_settle_us, power_uw and the vcmref pin current.
.include cells/lpf.spice
.include benches/fixture.inc
vbsup vb 0 dc {vdd} pwl(0 0 10u {vdd})
vddip vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vsig sig 0 dc 0
.control
set num_threads=1
tran 20n 60u 0 20n uic
write startup.raw i(vddip) i(vrefpin) v(vdd) v(vcmref) v(outp) v(outn) v(xdut.vbp) v(xdut.vcmc)
.endc
.end
