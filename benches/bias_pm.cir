******************************************************************************
* bias_pm.cir  loop-gain circuit of bench bias, cut at vbp
******************************************************************************
.param code=4
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vb vb 0 {vdd}
vdd vdd 0 {vdd}
vl vl 0 {vdd}
rref1 vb vcmref 200k
rref2 vcmref 0 200k
cref vcmref 0 1p
et2 t2s 0 vb 0 {b2}
rt2 t2s t2 10k
et1 t1s 0 vb 0 {b1}
rt1 t1s t1 10k
et0 t0s 0 vb 0 {b0}
rt0 t0s t0 10k
* bias_cut is the cut copy of the run's cell that benches/bias_copy.py writes ahead of
* this body. The probe sits between the loop's output (vbpd, the drains that drive vbp)
* and its input (vbp, every gate), vi in series and ii into the junction.
xdut vcmref t2 t1 t0 vbp vdd 0 vbpd bias_cut
vi vbp vbpd dc 0 ac 1
ii 0 vbpd dc 0 ac 0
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
* estimated wire load of the vbp line
xw vbp 0 cparasitic c=5f
.end
