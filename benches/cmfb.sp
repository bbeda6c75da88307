cmfb: loop gain of the master common-mode loop (row cmfb_pm)
******************************************************************************
* cmfb.sp  loop gain of the master common-mode loop
******************************************************************************
* bench and IP supplies, ramped together from 0 V for the power-up
.param tramp=10u
.param code=4
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vb vb 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* vcmref from a divider of the bench supply, as the fixture's (1 MOhm Thevenin, 1 pF)
rref1 vb vcmref 2Meg
rref2 vcmref 0 2Meg
cref vcmref 0 1p
* trim code 4, each pin through 10 kOhm
et2 t2s 0 vb 0 {b2}
rt2 t2s t2 10k
et1 t1s 0 vb 0 {b1}
rt1 t1s t1 10k
et0 t0s 0 vb 0 {b0}
rt0 t0s t0 10k
* vbp from the bias cell itself. It also feeds the whole cmfb cell of the power-up check,
* so vbp carries 20 input gates here (two masters and 8 cells) against 18 in the filter.
xbias vcmref t2 t1 t0 vbp vdd 0 bias
* The loop is broken between the cmfb cell's own two parts, on the line from the error
* amplifier's vcmc to the master's degeneration gates. The 1 GH inductor closes it at DC
* and opens it at AC, and the 1 F capacitor injects on the master side. At AC the
* master's two gates are off vcmc, which still carries the 8 cells' 16 gates (a ninth of
* the load left out, on the optimistic side).
xmaster vcmref vbp vcl mop mon vdd 0 cmfb_master
xea mop mon vcmref vcmc vdd 0 cmfb_ea
lbrk vcmc vcl 1G
cinj vcl inj 1
vinj inj 0 dc 0 ac 1
* 8 filter cells on vcmc, 1 pF a side (the smallest filter node). Their inputs sit on
* filter nodes, not on vcmref (a cell's wells couple its output CM into whatever holds
* its inputs): here a 10 kOhm source a side at half the bench supply, as the driver's
ecm scm 0 vb 0 0.5
rs1p scm fi1p 10k
rs1n scm fi1n 10k
rs2p scm fi2p 10k
rs2n scm fi2n 10k
rs3p scm fi3p 10k
rs3n scm fi3n 10k
rs4p scm fi4p 10k
rs4n scm fi4n 10k
rs5p scm fi5p 10k
rs5n scm fi5n 10k
rs6p scm fi6p 10k
rs6n scm fi6n 10k
rs7p scm fi7p 10k
rs7n scm fi7n 10k
rs8p scm fi8p 10k
rs8n scm fi8n 10k
xf1 fi1p fi1n f1p f1n vbp vcmc vdd 0 gm
xf2 fi2p fi2n f2p f2n vbp vcmc vdd 0 gm
xf3 fi3p fi3n f3p f3n vbp vcmc vdd 0 gm
xf4 fi4p fi4n f4p f4n vbp vcmc vdd 0 gm
xf5 fi5p fi5n f5p f5n vbp vcmc vdd 0 gm
xf6 fi6p fi6n f6p f6n vbp vcmc vdd 0 gm
xf7 fi7p fi7n f7p f7n vbp vcmc vdd 0 gm
xf8 fi8p fi8n f8p f8n vbp vcmc vdd 0 gm
cf1p f1p 0 1p
cf1n f1n 0 1p
cf2p f2p 0 1p
cf2n f2n 0 1p
cf3p f3p 0 1p
cf3n f3n 0 1p
cf4p f4p 0 1p
cf4n f4n 0 1p
cf5p f5p 0 1p
cf5n f5n 0 1p
cf6p f6p 0 1p
cf6n f6n 0 1p
cf7p f7p 0 1p
cf7n f7n 0 1p
cf8p f8p 0 1p
cf8n f8n 0 1p
* the whole cell as it is used, for the power-up check, on its own supply pin (its current)
vddc vddc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xcmfb vcmref vbp vcmc2 vddc 0 cmfb
.save i(vddc) v(vcmref) v(vbp) v(vcmc) v(vcl) v(vcmc2) v(mop) v(mon) v(f1p) v(f1n)
.control
set num_threads=1
* power-up transient: bench and IP supplies ramped from 0 V, every node at 0 V, the bias
* starting by itself. 1 ms: at slow the master's own sense node (strings of hundreds of
* MOhm) leaves a tail of a few hundred us; vcmc_settle_us is the last time vcmc is more
* than 5 mV from its value at the end of the run.
tran 100n 1m uic
meas tran vcmc_tr find v(vcmc2) at=1m
meas tran vcmc_tr2 find v(vcmc2) at=0.9m
let drift_uv = abs(vcmc_tr - vcmc_tr2)*1e6
let vcmc_off = abs(v(vcmc2) - vcmc_tr) gt 0.005
let vcmc_settle_us = vecmax(time * vcmc_off)*1e6
print drift_uv vcmc_settle_us
set vtr = $&vcmc_tr
* operating point (DC supply) and the loop gain
* The supplies are held at vdd first, because a transient op, ngspice's last resort for
* an operating point, takes a pwl at its time-0 value (0 V). optran ramps the held
* supplies instead (doc/failures.md).
let vdd_dc = @vdd[dc]
alter @vb[pwl] = [ 0 $&vdd_dc 1 $&vdd_dc ]
alter @vdd[pwl] = [ 0 $&vdd_dc 1 $&vdd_dc ]
alter @vddc[pwl] = [ 0 $&vdd_dc 1 $&vdd_dc ]
optran 1 1 1 0.5u 300u 20u
* In a transient op the 1 GH inductor passes no current, so the 1 F capacitor holds the
* master's gates: the injection source carries vcmc from the power-up at DC, so that the
* broken loop starts at its closed-loop state there. A 1 ms transient op let the
* inductor's current grow and broke the loop's DC gain.
alter vinj dc = $&vcmc_tr
op
* operating point against the power-up (DR10)
let vcmc_err_mv = abs(v(vcmc2) - $vtr)*1e3
let icmfb_ua = -i(vddc)*1e6
let vbp_v = v(vbp)
let vocm_err_mv = ((v(mop)+v(mon))/2 - v(vcmref))*1e3
let slave_err_mv = ((v(f1p)+v(f1n))/2 - v(vcmref))*1e3
print vbp_v icmfb_ua vcmc_err_mv vocm_err_mv slave_err_mv
ac dec 20 10 100meg
* loop gain, positive real at low frequency for negative feedback
let t = -v(vcmc)/v(vcl)
let tdb = db(t)
let tph = 180/pi*cph(t)
let f = real(frequency)
let dc_gain_db = tdb[0]
let t_re = real(t[0])
* first 0 dB crossing, searched by hand (a measure that finds nothing would void the run)
let n = length(tdb)
let k = 1
let kx = 0
while k < n
  if kx = 0
    if tdb[k] < 0
      if tdb[k-1] >= 0
        let kx = k
      end
    end
  end
  let k = k + 1
end
* Below the crossover the phase (folded into -180..180) must not pass through 180
* degrees: where it does with the loop gain above 1 (a resonance of the loops that
* share vbp and vcmref), the margin at the crossover does not decide stability, and
* the bench says so with pm_deg = -180 (phase_wraps counts the passes).
let phw = 180/pi*ph(t)
let phase_wraps = 0
if kx > 0
  let k = 1
  while k < kx
    if abs(phw[k] - phw[k-1]) > 180
      let phase_wraps = phase_wraps + 1
    end
    let k = k + 1
  end
  let a = tdb[kx-1]/(tdb[kx-1]-tdb[kx])
  let ugf_khz = (f[kx-1] + a*(f[kx]-f[kx-1]))/1e3
  let ph_ugf = tph[kx-1] + a*(tph[kx]-tph[kx-1])
* the margin is the distance of the phase from -180 (= 180) degrees, whatever turn the
* continuous phase is on
  let ph_fold = ph_ugf - 360*floor((ph_ugf + 180)/360)
  let pm_deg = 180 - abs(ph_fold)
  if phase_wraps > 0
    let pm_deg = -180
  end
else
* no 0 dB crossing up to 100 MHz: the loop gain is under 1 at DC and holds nothing
  let ugf_khz = 0
  let pm_deg = -180
end
* positive feedback at DC (a swapped error amplifier) fails with a number (DR7)
if t_re <= 0
  let pm_deg = -180
end
print dc_gain_db ugf_khz phase_wraps pm_deg
.endc
.end
