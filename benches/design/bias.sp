* design_bias: the bias cell alone at the corner, from a 10 us supply ramp (uic)
******************************************************************************
* bias.sp  the bias cell alone, its trim codes and start-up
******************************************************************************
.param code=4
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* bench supply and the IP's own supply, both ramped 0 -> vdd in 10 us
vb vb 0 pwl(0 0 10u {vdd})
vdd vdd 0 pwl(0 0 10u {vdd})
* the load devices' own source supply, so that i(vdd) is the bias cell's alone
vl vl 0 pwl(0 0 10u {vdd})
* vcmref from a high-impedance divider of the bench supply, vref_i reading the pin current
* 0.2 pF sets a 1 us time constant with the divider's 5 MOhm. With the fixture's 1 pF
* (5 us) vcmref itself takes past 20 us to come within the few mV that hold the current
* to 2%, so the run with 1 pF is printed apart (t_settle_cref1p_us).
rref1 vb vdiv 10Meg
rref2 vdiv 0 10Meg
cref vdiv 0 0.2p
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
* a copy of the string between the code-4 taps (same rppd, w=1u), fed 1 uA: Rt4 = v(rr)/1uA
irr 0 rr 1u
xrr1 rr r1 0 rppd w=1u l=519.21u
xrr2 r1 r2 0 rppd w=1u l=30.64u
xrr3 r2 r3 0 rppd w=1u l=31.32u
xrr4 r3 r4 0 rppd w=1u l=32.02u
xrr5 r4 r5 0 rppd w=1u l=519.21u
xrr6 r5 r6 0 rppd w=1u l=30.64u
xrr7 r6 r7 0 rppd w=1u l=31.32u
xrr8 r7 0 0 rppd w=1u l=32.02u
* two probes (the 19th and 20th device), wells 1 mV above and below vcmref, drains at vcmref
* The probes and loads stand for nominal input devices (mm_ok=0, no mismatch draw), so that
* a mismatch sample shows the bias cell's share alone.
ewp wp vc vb 0 {1m/vdd}
ewn wn vc vb 0 {-1m/vdd}
xp1 dp vbp vl wp sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
vip dp vc 0
xp2 dn vbp vl wn sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
vin dn vc 0
.save v(rr) v(vbp) v(vcmref) i(vdd) i(vip) i(vin) i(vref_i) v(xdut.vcb) v(xdut.a0) v(xdut.b0) v(xdut.su) v(xdut.g1)
.control
set num_threads=1
* ---- power-up at code 4: a 10 us ramp from 0 V, every node at 0 V
tran 20n 60u uic
meas tran vbp_v find v(vbp) at=59u
meas tran ip find i(vip) at=59u
meas tran in find i(vin) at=59u
meas tran idd find i(vdd) at=59u
meas tran iref find i(vref_i) at=59u
meas tran vcb find v(xdut.vcb) at=59u
meas tran vcm find v(vcmref) at=59u
meas tran rt4 find v(rr) at=59u
meas tran vwa find v(xdut.a0) at=59u
meas tran vwb find v(xdut.b0) at=59u
* the replicas' currents and the detector's pull-ups (the start-up's leftover) at the end
let ia = @n.xdut.xma.nsg13_lv_pmos[ids]
let ib = @n.xdut.xmb.nsg13_lv_pmos[ids]
let isu = @n.xdut.xdp.nsg13_lv_pmos[ids] + @n.xdut.xdq.nsg13_lv_pmos[ids]
* gmb of an input device (uS) from the two probes, 2 mV apart on the well
let gmb_us = (in - ip)/2m*1e6
* gmb times the string's code-4 span over its design ratio (gmb = 4/Rt): 1.000 is ideal
let gmb_r = gmb_us*1e-6*rt4/1u/4
* the replicas' secant (IB - IA)/dV, times their W/L ratio to the cell's device (2), against gmb
let gmb_rep_us = 2*(ib - ia)/(vwa - vwb)*1e6
let track_pct = (gmb_us/gmb_rep_us - 1)*100
let ibias_ua = -idd*1e6
let iref_pa = iref*1e12
let leftover_pct = abs(isu)/abs(idd)*100
let vcb_off_mv = (vcb - vcm)*1e3
* Settled means the supply current within 2% of its final value, the final value within
* 30% of the design value (9 uA at tt) and the buffered reference within 50 mV of vcmref.
* Otherwise t_settle_us is the run's length (DR9).
let ierr = abs(i(vdd) - idd)/abs(idd)
meas tran tlast when ierr=0.02 cross=LAST
let t_settle_us = tlast*1e6
if (abs(ibias_ua - 9) > 0.3*9) | (abs(vcb_off_mv) > 50)
  let t_settle_us = 60
end
print gmb_us gmb_rep_us track_pct gmb_r ibias_ua iref_pa leftover_pct vcb_off_mv t_settle_us vbp_v
* ---- the same power-up with the fixture's 1 pF on vcmref (reported; limited by vcmref)
alter cref = 1p
tran 20n 60u uic
meas tran idd1 find i(vdd) at=59u
let ierr1 = abs(i(vdd) - idd1)/abs(idd1)
meas tran tlast1 when ierr1=0.02 cross=LAST
let t_settle_cref1p_us = tlast1*1e6
print t_settle_cref1p_us
alter cref = 0.2p
* ---- the eight trim codes, each from its own power-up (the code's pins set before it)
foreach k 0 1 2 3 4 5 6 7
  let kk = $k
  let kb2 = floor(kk/4)
  let kb1 = floor(kk/2) - 2*floor(kk/4)
  let kb0 = kk - 2*floor(kk/2)
  alterparam b2 = $&kb2
  alterparam b1 = $&kb1
  alterparam b0 = $&kb0
  reset
  tran 20n 40u uic
  meas tran ipk find i(vip) at=39u
  meas tran ink find i(vin) at=39u
  let gk = (ink - ipk)/2m*1e6
  set g$k = "$&gk"
end
let gmbc = vector(8)
let gmbc[0] = $g0
let gmbc[1] = $g1
let gmbc[2] = $g2
let gmbc[3] = $g3
let gmbc[4] = $g4
let gmbc[5] = $g5
let gmbc[6] = $g6
let gmbc[7] = $g7
let gmb_c0 = gmbc[0]
let gmb_c1 = gmbc[1]
let gmb_c2 = gmbc[2]
let gmb_c3 = gmbc[3]
let gmb_c4 = gmbc[4]
let gmb_c5 = gmbc[5]
let gmb_c6 = gmbc[6]
let gmb_c7 = gmbc[7]
print gmb_c0 gmb_c1 gmb_c2 gmb_c3 gmb_c4 gmb_c5 gmb_c6 gmb_c7
* step ratios in percent, code k to k+1; every step must be positive and under 8%
let steps = gmbc[1,7]/gmbc[0,6]*100 - 100
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let span_lo_pct = (gmbc[0]/gmbc[4] - 1)*100
let span_hi_pct = (gmbc[7]/gmbc[4] - 1)*100
print step_min_pct step_max_pct span_lo_pct span_hi_pct
* ---- the same power-up with the start-up branch cut
* The copy of the run's own cell without the xsu* devices (benches/bias_copy.py) must
* print a failing t_settle_us (DR9).
shell python3 $ROOT/benches/bias_copy.py nostart $ROOT/benches/design/bias_nostart.cir nostart.sp
source nostart.sp
tran 20n 60u uic
meas tran idd_ns find i(vdd) at=59u
meas tran vcb_ns find v(xdut.vcb) at=59u
meas tran vcm_ns find v(vcmref) at=59u
let ibias_nostart_ua = -idd_ns*1e6
let ierr_ns = abs(i(vdd) - idd_ns)/(abs(idd_ns) + 1e-12)
meas tran tlast_ns when ierr_ns=0.02 cross=LAST
let t_settle_nostart_us = tlast_ns*1e6
if (abs(ibias_nostart_ua - 9) > 0.3*9) | (abs(vcb_ns - vcm_ns) > 50m)
  let t_settle_nostart_us = 60
end
print ibias_nostart_ua t_settle_nostart_us
.endc
.end
