* bias: loop gain of the constant-gmb bias loop (row bias_pm)
******************************************************************************
* bias.sp  loop gain of the constant-gmb bias loop
******************************************************************************
* trim code 4
.param code=4
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* supplies ramped from 0 V in 10 us
vb vb 0 pwl(0 0 10u {vdd})
vdd vdd 0 pwl(0 0 10u {vdd})
vl vl 0 pwl(0 0 10u {vdd})
rref1 vb vcmref 200k
rref2 vcmref 0 200k
cref vcmref 0 1p
et2 t2s 0 vb 0 {b2}
rt2 t2s t2 10k
et1 t1s 0 vb 0 {b1}
rt1 t1s t1 10k
et0 t0s 0 vb 0 {b0}
rt0 t0s t0 10k
xdut vcmref t2 t1 t0 vbp vdd 0 bias
* the filter's 20 input devices as vbp's load, wells and drains at a copy of vcmref
ecm vc 0 vcmref 0 1
xl1 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl2 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl3 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl4 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl5 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl6 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl7 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl8 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl9 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl10 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl11 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl12 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl13 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl14 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl15 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl16 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl17 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl18 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl19 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xl20 vc vbp vl vc sg13_lv_pmos w=20u l=5u ng=4
xw vbp 0 cparasitic c=5f
.save v(vbp)
.control
set num_threads=1
* reference operating point: vbp at the end of the power-up
tran 20n 80u uic
meas tran vbp_tr find v(vbp) at=79u
set vbp_ref = "$&vbp_tr"
* The cut copy is the run's own cell with the follower and its sink, which drive vbp,
* moved to a new port vbpd. Its operating point must be the power-up's within 2 mV.
shell python3 $ROOT/benches/bias_copy.py cut $ROOT/benches/bias_pm.cir pm.sp
source pm.sp
op
let vbp_err = abs(v(vbp) - $vbp_ref)
if vbp_err > 2m
  echo "bias: the cut copy's operating point is not the power-up one"
  print vbp_err
  quit 1
end
* Tian / Middlebrook double injection at the cut, ugf in Hz
ac dec 40 10 100Meg
let va1 = v(vbpd)
let vb1 = v(vbp)
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 100Meg
let tv = -ac1.va1/ac1.vb1
let ti = (1 + i(vi))/(-i(vi))
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
let dc_gain_db = 20*log10(tmag[0])
if real(t[0]) < 0
* the DC loop gain has the positive-feedback sign (DR7)
  let pm_deg = -180
  let ugf = 0
else
  if tmag[0] < 1
    echo "bias: the DC loop gain is under 1: no unity-gain crossing, the loop does not regulate"
    let pm_deg = 0
    let ugf = 0
  else
    meas ac ugf when tmag=1 fall=last
    meas ac ph_ugf find tph when tmag=1 fall=last
    let pm_deg = 180 + ph_ugf
  end
end
print pm_deg ugf dc_gain_db
.endc
.end
