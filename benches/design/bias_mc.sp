* design_bias_mc: one mismatch sample of the bias cell at the corner (run with --samples)
******************************************************************************
* bias_mc.sp  one mismatch sample of the bias cell
******************************************************************************
.param code=4
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* bench supply and the IP's own supply, both ramped 0 -> vdd in 10 us
vb vb 0 pwl(0 0 10u {vdd})
vdd vdd 0 pwl(0 0 10u {vdd})
* the load devices' own source supply, so that i(vdd) is the bias cell's alone
vl vl 0 pwl(0 0 10u {vdd})
* vcmref from a divider of the bench supply, 100 kOhm Thevenin as in benches/fixture.inc,
* vref_i reading the pin current
rref1 vb vdiv 200k
rref2 vdiv 0 200k
cref vdiv 0 1p
vref_i vdiv vcmref 0
* each trim pin tied to the bench supply or ground through its own 10 kOhm
et2 t2s 0 vb 0 {b2}
rt2 t2s t2 10k
et1 t1s 0 vb 0 {b1}
rt1 t1s t1 10k
et0 t0s 0 vb 0 {b0}
rt0 t0s t0 10k
xdut vcmref t2 t1 t0 vbp vdd 0 bias
* the filter's 20 input devices as vbp's load: wells and drains at a copy of vcmref
ecm vc 0 vcmref 0 1
xl1 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl2 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl3 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl4 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl5 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl6 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl7 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl8 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl9 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl10 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl11 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl12 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl13 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl14 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl15 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl16 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl17 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xl18 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
* two probes (the 19th and 20th device), wells 1 mV above and below vcmref, drains at vcmref
* The probes and loads stand for nominal input devices (mm_ok=0, no mismatch draw), so that
* a mismatch sample shows the bias cell's share alone.
ewp wp vc vb 0 {1m/vdd}
ewn wn vc vb 0 {-1m/vdd}
xp1 dp vbp vl wp sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
vip dp vc 0
xp2 dn vbp vl wn sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
vin dn vc 0
.save v(vbp) v(vcmref) i(vdd) i(vip) i(vin) v(xdut.vcb)
.control
set num_threads=1
tran 20n 40u uic
meas tran ip find i(vip) at=39u
meas tran in find i(vin) at=39u
meas tran idd find i(vdd) at=39u
meas tran vcb find v(xdut.vcb) at=39u
meas tran vcm find v(vcmref) at=39u
* gmb at code 4 in uS, whose sigma/mean over the samples is the bias's share of the
* cutoff's mismatch
let gmb_us = (in - ip)/2m*1e6
let ibias_ua = -idd*1e6
let vcb_off_mv = (vcb - vcm)*1e3
print gmb_us ibias_ua vcb_off_mv
.endc
.end
