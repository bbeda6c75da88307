design bench: one gm cell (gmb, go/gmb, G_cm/gmb, load share, HD3 at 0.2 V peak, 330 kHz)
******************************************************************************
* gm.sp  one gm cell on the master CMFB
******************************************************************************
vb vb 0 {vdd}
vdd vdd 0 {vdd}
rref1 vb vcmref 10Meg
rref2 vcmref 0 10Meg
cref vcmref 0 10p
* vbp from a bench source, set where a replica pair's gmb is 12.6 uS (the bias cell's
* value in the filter)
vbp vbp 0 0.25
* replica pair for the vbp search, wells at vcmref +/- 5 mV, drains at vdd/2
ewa wa 0 vcmref 0 1
vwa wa2 wa 0.005
vwb wa wb 0.005
xra da vbp vdd wa2 sg13_lv_pmos w=20u l=5u ng=4
xrb db vbp vdd wb sg13_lv_pmos w=20u l=5u ng=4
vda da 0 {vdd/2}
vdb db 0 {vdd/2}
* the master, whose vcmc both cells take as a filter cell does
xcmfb vcmref vbp vcmc vdd 0 cmfb
* xa: inputs from a 10 kOhm source a side around vcmref, outputs held at vcmref
vsig sig 0 dc 0 sin(0 0.2 330k)
ecp sp vcmref sig 0 0.5
ecn sn0 vcmref sig 0 -0.5
rsp sp ap 10k
rsn sn0 an 10k
xa ap an aop aon vbp vcmc vdd 0 gm
eho aho 0 vcmref 0 1
vaop aop aho 0
vaon aon aho 0
* xb: inputs at vcmref, outputs free (their CM held by its own sense), own supply and
* ground pins for its currents
vddb vddb 0 {vdd}
vssb vssb 0 0
xb vcmref vcmref bop bon vbp vcmc vddb vssb gm
ibp 0 bop dc 0 ac 1
ibn 0 bon dc 0 ac 1
.save v(vcmref) v(vcmc) v(bop) v(bon) i(vaop) i(vaon) i(vda) i(vdb) i(vddb) i(vssb) v(vbp)
.control
set num_threads=1
* vbp search
dc vbp 0 0.55 0.002
let g = (i(vdb)-i(vda))/0.01
meas dc vbp_v when g=12.6u
alter vbp dc=$&vbp_v
set vbpv = $&vbp_v
* operating point, and xa's transfer (currents into the outputs' sources)
dc vsig -0.2 0.2 0.005
let idiff = i(vaop)-i(vaon)
let gd = deriv(idiff)
meas dc gmb_s find gd at=0
let gmb_us = gmb_s*1e6
set gmbs = $&gmb_s
print gmb_us
op
let vcmc_v = v(vcmc)
let vbp_mv = $vbpv*1e3
let vcmc_mv = vcmc_v*1e3
let vocm_err_mv = ((v(bop)+v(bon))/2 - v(vcmref))*1e3
let isd = -i(vddb)
let iload = i(vssb)
let load_share = iload/isd
let icell_ua = isd*1e6
print vbp_mv vcmc_mv vocm_err_mv icell_ua load_share
* output conductance of xb: common mode (both sides driven) and differential
ac lin 1 1 1
let gcm_gmb = 1/real(v(bop))/$gmbs
* CM ring gain of a biquad (DR1), gmb^2 / (3 G_cm^2), from two inverting CM stages with
* three cells' CM conductance on node A and one on node B. Gm2's own CM conductance on A
* is left out (it lowers the gain), so the estimate errs high. It is held under 1/9.
let ring_gain = 1/(3*gcm_gmb^2)
print gcm_gmb ring_gain
alter ibn ac=-1
ac lin 1 1 1
let go_gmb = 1/real(v(bop))/$gmbs
print go_gmb
* HD3 of xa's differential output current at 0.2 V peak, 330 kHz, Fourier sums over the
* last 3 of 10 periods
tran 5n 30.303u 21.212u
linearize i(vaon) i(vaop)
let idt = i(vaon)-i(vaop)
let wt = 2*pi*330e3*time
let h1 = sqrt((2*mean(idt*cos(wt)))^2+(2*mean(idt*sin(wt)))^2)
let h3 = sqrt((2*mean(idt*cos(3*wt)))^2+(2*mean(idt*sin(3*wt)))^2)
let hd3_pct = 100*h3/h1
let gm_330k_us = 1e6*h1/0.2
print hd3_pct gm_330k_us
.endc
.end
