******************************************************************************
* bias.spice  constant-gmb bias with trim and start-up
******************************************************************************
.subckt bias vcmref t2 t1 t0 vbp vdd vss

* ==== replicas ====
* Wells at the string's ends a0 (upper, IA) and b0 (lower, IB). The loop holds IB - IA = 2 Is
* with dV = Is Rt, so gmb = 4/Rt for the input device.
* W/L half the input device's, at l=10u: four times the area of 10u/5u, whose threshold
* difference was the largest share (0.81%) of gmb's 1.66% mismatch
xma na vbp vdd a0 sg13_lv_pmos w=20u l=10u ng=4
xmb nb vbp vdd b0 sg13_lv_pmos w=20u l=10u ng=4

* ==== string current Is ====
* One source a code, its drain on the code's tap: the string above the tap carries no current,
* so the top end a0 sits at the tap and every code keeps vdd - vcb - dV/2 across its source.
* A single source at the top end lost 11% of Is at code 7 (drain at vcb + 0.83 dV).
* W/L 1/4 of the replica's: dV about 0.21 V
xst0 a0 gt0 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xst1 a1 gt1 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xst2 a2 gt2 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xst3 a3 gt3 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xst4 a4 gt4 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xst5 a5 gt5 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xst6 a6 gt6 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xst7 a7 gt7 vdd vcb sg13_lv_pmos w=10u l=20u ng=1
xms_ref nr vbp vdd vcb sg13_lv_pmos w=10u l=20u ng=1
* A quarter of the code-4 span above ns: xms_ref keeps about the sources' Vds at slow
xrnr nr ns vss rppd w=1u l=306.59u

* ==== NMOS mirrors ====
* Unit 18u/18u (324 um2) with rppd source degeneration of about 35 mV: the comparison magnifies
* a mirror error by IA/(IB - IA), about 1.5, and these devices run in weak inversion.
* W/L 1 keeps a diode's Vds near 5 kT/q at fast: at W/L 20 it was 77 mV there, and the
* string sinks, at 0.2 V, ran 8% above their diode.
* Is diode and the comparison sink 2 Is out of nb
xns1 ns ns ssw vss sg13_lv_nmos w=18u l=18u ng=2
* the string sinks' switch, always on
xswns ssw vdd ss vss sg13_lv_nmos w=4u l=0.13u ng=1
xrns ss vss vss rppd w=1u l=214u
xnc1 nb ns scw vss sg13_lv_nmos w=18u l=18u ng=2
xnc2 nb ns scw vss sg13_lv_nmos w=18u l=18u ng=2
xswnc1 scw vdd sc vss sg13_lv_nmos w=4u l=0.13u ng=1
xswnc2 scw vdd sc vss sg13_lv_nmos w=4u l=0.13u ng=1
xrnc sc vss vss rppd w=2u l=214u
* IA diode and its quarter copy sunk from g1
xna1 na na sa vss sg13_lv_nmos w=18u l=18u ng=2
xna2 na na sa vss sg13_lv_nmos w=18u l=18u ng=2
xna3 na na sa vss sg13_lv_nmos w=18u l=18u ng=2
xna4 na na sa vss sg13_lv_nmos w=18u l=18u ng=2
xrna sa vss vss rppd w=4u l=270u
xnao g1 na sao vss sg13_lv_nmos w=18u l=18u ng=2
xrnao sao vss vss rppd w=1u l=270u
* (IB - 2 Is) diode and its quarter copy into the PMOS mirror
xnb1 nb nb sb vss sg13_lv_nmos w=18u l=18u ng=2
xnb2 nb nb sb vss sg13_lv_nmos w=18u l=18u ng=2
xnb3 nb nb sb vss sg13_lv_nmos w=18u l=18u ng=2
xnb4 nb nb sb vss sg13_lv_nmos w=18u l=18u ng=2
xrnb sb vss vss rppd w=4u l=270u
xnbo pd nb sbo vss sg13_lv_nmos w=18u l=18u ng=2
xrnbo sbo vss vss rppd w=1u l=270u

* ==== PMOS mirror into g1 ====
* Weak inversion and no degeneration, so that pd stays high enough for xnbo when the loop
* is overdriven (vbp near 0 V): with 40 mV of degeneration here, a hard start latched with
* xnbo and xnao both out of headroom.
xpd1 pd pd vdd vdd sg13_lv_pmos w=80u l=5u ng=8
xpd2 g1 pd vdd vdd sg13_lv_pmos w=80u l=5u ng=8

* ==== g1 and the vbp follower ====
* g1 rises when gmb is above its target. Its MIM to vdd, through xrz, sets the dominant
* pole and holds the input devices' |Vgs| through supply steps.
* 2.0 pF: 2.4 pF crossed over at 54 kHz at slow 70 C 0.57 V, where start-up took 22.6 us;
* 1.3-1.7 pF left under 50 deg at fast 0 C 0.66 V, where the PMOS mirror's pole (pd) limits
* the margin
xcg vdd gz cap_cmim w=36.5u l=36.5u
* loop zero xrz*, about 490 kOhm at tt, 650 kOhm at slow and 370 kOhm at fast, by the
* 105-119 kHz crossover. An rppd alone moves 10% over the corners, and start-up at slow then
* took 19.3 us. xrzn, from vdd in weak inversion, adds the rise at slow, and xrzr2 bounds it
* where g1 sits higher. xrzp, from vss, keeps g1 at gz on the ramp, where xrzn is off.
* xrzr2 at 600u bounds the zero where xrzn is off at slow 0 C 0.66 V: at 1083u the loop
* read 47.5 deg there and rang at 330 kHz after power-up.
* At 600 kOhm at fast the detector did not engage at 0.57 V: xnao's leakage through the zero
* held g1 under vdd on the ramp. The rppd lie over an nwell at vdd for the same reason: with
* their 0.1 fF/um to vss, gz fell behind vdd on the ramp and start-up there took 23.2 us.
xrzr1 gz z1 vdd rppd w=0.5u l=689u
xrzr2 z1 g1 vdd rppd w=0.5u l=600u
xrzn z1 vdd g1 vss sg13_lv_nmos w=0.5u l=1u ng=1
xrzp z1 vss g1 vdd sg13_lv_pmos w=1.2u l=1u ng=1
* vbp sits near 0 V at slow with the upper codes, where no sink on vbp keeps its output
* resistance: the gain is taken at g1 and an NMOS follower sets vbp.
xf vdd g1 vbp vss sg13_lv_nmos w=20u l=2u ng=2
* The follower's sink and the buffer's tail take a current that does not follow vbp: a sink
* mirrored from na raised the current as vbp fell, and the follower lost vbp to it. xfr is
* enabled by the detector (sd low), so the zero-current state has no sink on vbp.
* xrf sets the current from vdd - Vgs(xfd): a 1u/10u PMOS source alone gave 2.2 times the
* current at 0.66 V that it gave at 0.57 V, and the loop's crossover followed it (75 to
* 199 kHz at slow 0 C).
xfr nfr sd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xrf nfr nf vss rppd w=0.5u l=2300u
xfd nf nf vss vss sg13_lv_nmos w=8u l=8u ng=1
xfs vbp nf vss vss sg13_lv_nmos w=16u l=8u ng=2

* ==== buffered copy of vcmref ====
* Unity-gain NMOS-pair buffer driving the string's centre vcb: it absorbs only the difference
* between the string's top and bottom currents. Gate-driven, because gmb moves about 0.25%
* per mV of vcb.
xbi1 bd vcmref bt vss sg13_lv_nmos w=32u l=8u ng=4
xbi2 vcb vcb bt vss sg13_lv_nmos w=32u l=8u ng=4
xbl1 bd bd vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xbl2 vcb bd vdd vdd sg13_lv_pmos w=32u l=4u ng=4
* four units of xfd: a 0.3 uA tail let the sources' and sinks' mismatch move vcb by 1.5 mV
xbt bt nf vss vss sg13_lv_nmos w=32u l=8u ng=4

* ==== string sinks ====
* One sink a code on the code's lower tap, units from ns. Each is switched at its source:
* with the gate switched instead, the seven unselected sinks leaked 10% of Is at fast
* (the units' Vgs is 80 mV there).
xsk0 b0 ns sk0 vss sg13_lv_nmos w=18u l=18u ng=2
xsw0 sk0 en0 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xsk1 b1 ns sk1 vss sg13_lv_nmos w=18u l=18u ng=2
xsw1 sk1 en1 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xsk2 b2 ns sk2 vss sg13_lv_nmos w=18u l=18u ng=2
xsw2 sk2 en2 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xsk3 b3 ns sk3 vss sg13_lv_nmos w=18u l=18u ng=2
xsw3 sk3 en3 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xsk4 b4 ns sk4 vss sg13_lv_nmos w=18u l=18u ng=2
xsw4 sk4 en4 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xsk5 b5 ns sk5 vss sg13_lv_nmos w=18u l=18u ng=2
xsw5 sk5 en5 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xsk6 b6 ns sk6 vss sg13_lv_nmos w=18u l=18u ng=2
xsw6 sk6 en6 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xsk7 b7 ns sk7 vss sg13_lv_nmos w=18u l=18u ng=2
xsw7 sk7 en7 sk vss sg13_lv_nmos w=4u l=0.13u ng=1
xrnk sk vss vss rppd w=1u l=214u

* ==== tapped rppd string ====
* Taps a_k, b_k at Rt(k)/2 above and below vcb (DR3). Not geometric: the cutoff goes as about
* gmb^1.2 (slow) to gmb^1.6 (fast), biquad1's rppd damping not following the code, so the
* gmb ratios 0.826 0.863 0.905 0.950 1 1.055 1.115 1.181 give cutoff steps under 7.7% at fast
xrsa7 vcb a7 vss rppd w=1u l=519.21u
xrsa6 a7 a6 vss rppd w=1u l=30.64u
xrsa5 a6 a5 vss rppd w=1u l=31.32u
xrsa4 a5 a4 vss rppd w=1u l=32.02u
xrsa3 a4 a3 vss rppd w=1u l=32.03u
xrsa2 a3 a2 vss rppd w=1u l=32.38u
xrsa1 a2 a1 vss rppd w=1u l=32.82u
xrsa0 a1 a0 vss rppd w=1u l=32.12u
xrsb7 vcb b7 vss rppd w=1u l=519.21u
xrsb6 b7 b6 vss rppd w=1u l=30.64u
xrsb5 b6 b5 vss rppd w=1u l=31.32u
xrsb4 b5 b4 vss rppd w=1u l=32.02u
xrsb3 b4 b3 vss rppd w=1u l=32.03u
xrsb2 b3 b2 vss rppd w=1u l=32.38u
xrsb1 b2 b1 vss rppd w=1u l=32.82u
xrsb0 b1 b0 vss rppd w=1u l=32.12u

* ==== trim decoder ====
* inverters
xi0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi0p t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1p t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2p t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* source gates: a tree from vbp to the code's gate, which carries no DC current
xt03 qt03 vbp t2b t2 vdd vss bias_tg
xt47 qt47 vbp t2 t2b vdd vss bias_tg
xt01 qt01 qt03 t1b t1 vdd vss bias_tg
xt23 qt23 qt03 t1 t1b vdd vss bias_tg
xt45 qt45 qt47 t1b t1 vdd vss bias_tg
xt67 qt67 qt47 t1 t1b vdd vss bias_tg
xt0 gt0 qt01 t0b t0 vdd vss bias_tg
xt1 gt1 qt01 t0 t0b vdd vss bias_tg
xt2 gt2 qt23 t0b t0 vdd vss bias_tg
xt3 gt3 qt23 t0 t0b vdd vss bias_tg
xt4 gt4 qt45 t0b t0 vdd vss bias_tg
xt5 gt5 qt45 t0 t0b vdd vss bias_tg
xt6 gt6 qt67 t0b t0 vdd vss bias_tg
xt7 gt7 qt67 t0 t0b vdd vss bias_tg
* unselected source gates to vdd, one pull-up a bit that differs
xgu00 gt0 t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu01 gt0 t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu02 gt0 t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu10 gt1 t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu11 gt1 t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu12 gt1 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu20 gt2 t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu21 gt2 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu22 gt2 t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu30 gt3 t2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu31 gt3 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu32 gt3 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu40 gt4 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu41 gt4 t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu42 gt4 t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu50 gt5 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu51 gt5 t1b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu52 gt5 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu60 gt6 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu61 gt6 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu62 gt6 t0b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu70 gt7 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu71 gt7 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xgu72 gt7 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* sink switches' enables: a tree from vdd
xn03 qn03 vdd t2b t2 vdd vss bias_tg
xn47 qn47 vdd t2 t2b vdd vss bias_tg
xn01 qn01 qn03 t1b t1 vdd vss bias_tg
xn23 qn23 qn03 t1 t1b vdd vss bias_tg
xn45 qn45 qn47 t1b t1 vdd vss bias_tg
xn67 qn67 qn47 t1 t1b vdd vss bias_tg
xn0 en0 qn01 t0b t0 vdd vss bias_tg
xn1 en1 qn01 t0 t0b vdd vss bias_tg
xn2 en2 qn23 t0b t0 vdd vss bias_tg
xn3 en3 qn23 t0 t0b vdd vss bias_tg
xn4 en4 qn45 t0b t0 vdd vss bias_tg
xn5 en5 qn45 t0 t0b vdd vss bias_tg
xn6 en6 qn67 t0b t0 vdd vss bias_tg
xn7 en7 qn67 t0 t0b vdd vss bias_tg
* unselected enables to vss
xgd00 en0 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd01 en0 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd02 en0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd10 en1 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd11 en1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd12 en1 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd20 en2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd21 en2 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd22 en2 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd30 en3 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd31 en3 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd32 en3 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd40 en4 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd41 en4 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd42 en4 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd50 en5 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd51 en5 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd52 en5 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd60 en6 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd61 en6 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd62 en6 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd70 en7 t2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd71 en7 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xgd72 en7 t0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ==== detector ====
* su is high while na carries no current. sd, its buffered copy, switches the keepers, the
* start-up branch and the follower's sink together.
* xdq latches su high once it rises, and is off while the cell runs: the always-on xdp alone
* (the leftover, 0.3% at fast) then lifts su during the ramp.
xdp su vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1
xdq su kb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* W/L 1.5; W/L 1 leaked 2 nA at fast with na at 0 V (10u/1u 20 nA). At W/L 1 it released
* later at 0.66 V, and the current overshot 1.3 times (start-up 21.1 us at slow 0 C 0.66 V)
xdn su na vss vss sg13_lv_nmos w=3u l=2u ng=1
* 37 fF on kb: without it power-up transients at slow 0 C stopped on a time step too
* small, with kb the fastest node just before the stop
xckb kb vss cap_cmim w=5u l=5u
xkn kb su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xkp kb su vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xen sd kb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xep sd kb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* ==== off-state keepers ====
* They hold g1 and vbp at vdd while sd is high, so that the zero-current state is a defined
* state that leakage and the supply ramp cannot leave (DR9).
xkeep g1 kb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
* vbp keeper: strong enough (about 1 uA) to carry vbp's 20 pF up with a 10 us supply ramp;
* without it the fast corner's replicas conducted during the ramp and the cell started alone
xkeepb vbp kb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1

* ==== start-up branch ====
* the devices named xsu*. Both are current-limited: g1 comes down at about 0.1 V/us at tt
* and vbp follows it, so that vbp reaches its value from above. The detector sees IA only
* through na (some 10 pF), late: with a hard pull on g1 (1u/1u) g1 and vbp reached 0 V
* before the release and the filter's current overshot to 2.4 times its final value.
xsu1 vbp sd vss vss sg13_lv_nmos w=0.5u l=2u ng=1
* weaker at 0.15u/20u (about 0.5 us later at slow), faster at 0.15u/10u (overshoot 1.2 at tt)
xsu2 g1 sd vss vss sg13_lv_nmos w=0.15u l=14u ng=1
.ends bias

* ==== transmission gate of the trim trees ====
.subckt bias_tg a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=2u l=0.13u ng=1
xp a enb b vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends bias_tg
