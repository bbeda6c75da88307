* bias: constant-gmb bias of the bulk-driven Gm-C filter, IHP SG13G2, 0.57-0.66 V, 0-70 C.
*
* vcmref    common-mode reference: one gate of the copy buffer only (no DC current, DR6)
* t2 t1 t0  static trim pins, code = 4 t2 + 2 t1 + t0, code 4 (t2=1) nominal
* vbp       gate voltage of every input device (gates only, about 6 pF)
*
* Loop: two replicas xma, xmb of the input device (half a gm input device each: same finger,
* same gate vbp, so the same current density and inversion level) have their wells at
* vcb + dV/2 and vcb - dV/2, where vcb is the cell's own buffered copy of vcmref and
* dV = Is * Rt is taken across a tapped rppd string that carries Is from xms_top. The
* difference IB - IA is compared with a copy of Is, and the error current integrates on vbp:
*   IB - IA = gmb_rep * dV = Is  ->  gmb_rep = 1 / Rt,  gmb (input device) = 2 / Rt,
* the secant over dV standing for the slope at vcb (within about 1% for dV = 0.16 V).
* Rt(code) = Rt4 * 1.07^(4-code), Rt4 = 160.5 kOhm at tt (gmb 12.6 uS); gmb * Rt4 / 2 is
* 1.01 at tt (secant, drain voltages), and moves under +/-1.5% over 0.57-0.66 V, 0-70 C.
* The wells take no DC current, so the trim switches add only an RC (DR3).
* Budget: 10 uA with start-up; 6.5-8.5 uA over the corners (design_bias). At tt: IA 1.37,
* IB 2.32, Is 0.90 twice, the vbp mirrors 0.71 twice, buffer about 0.6 uA.
.subckt bias vcmref t2 t1 t0 vbp vdd vss

* ---- replicas: half of a gm input device each (2 fingers of 4u/2u), source vdd, gate vbp.
* Half size keeps the budget; their Vt mismatch is the largest share of gmb's (design_bias_mc).
* xma: well at the upper tap (less current), drain into the na diode.
xma na vbp vdd wa sg13_lv_pmos w=8u l=2u ng=2
* xmb: well at the lower tap (more current), drain into the nb diode and the Is copy.
xmb nb vbp vdd wb sg13_lv_pmos w=8u l=2u ng=2

* ---- string current Is (about 0.95 uA at tt) from a device at vbp with its well at vcb.
* Its size sets only dV (gmb = 1/Rt whatever Is is); l=8u for output resistance, since its
* drain (the string top a0, vcb + 0.1 V) leaves it 0.15-0.25 V of Vds.
xms_top a0 vbp vdd vcb sg13_lv_pmos w=16u l=8u ng=2
* reference copy of Is for the NMOS side (string sink, comparison current, buffer tail)
xms_ref nr vbp vdd vcb sg13_lv_pmos w=16u l=8u ng=2
* its drain held near the string top's voltage by 280 kOhm of rppd above the ns diode, so
* that xms_ref and xms_top see about the same Vds and the buffer carries little current
xrx1 nr nx vss rppd w=1u l=550u
xrx2 nx ns vss rppd w=1u l=550u

* ---- NMOS side. Unit w=8u l=8u (W/L 1): about 0.3 uA a unit, Vgs 0.12-0.23 V over the
* corners, which is where the replica drains sit (the filter's sit at about vdd/2: a fixed
* ratio at each process, which the trim takes out); 64 um2 a unit for mirror matching (the
* comparison IB - Is = IA magnifies a mirror error by IA/Is, about 1.4).
* Is diode (3 units)
xns1 ns ns vss vss sg13_lv_nmos w=8u l=8u ng=1
xns2 ns ns vss vss sg13_lv_nmos w=8u l=8u ng=1
xns3 ns ns vss vss sg13_lv_nmos w=8u l=8u ng=1
* string sink at the bottom: 3 units, equal to Is, so the buffer carries only the mismatch
xnk1 b0 ns vss vss sg13_lv_nmos w=8u l=8u ng=1
xnk2 b0 ns vss vss sg13_lv_nmos w=8u l=8u ng=1
xnk3 b0 ns vss vss sg13_lv_nmos w=8u l=8u ng=1
* comparison current Is taken out of nB: 3 units (alpha = 1)
xnc1 nb ns vss vss sg13_lv_nmos w=8u l=8u ng=1
xnc2 nb ns vss vss sg13_lv_nmos w=8u l=8u ng=1
xnc3 nb ns vss vss sg13_lv_nmos w=8u l=8u ng=1
* IA diode (4 units) and its copy IA/2 sunk from vbp (2 units)
xna1 na na vss vss sg13_lv_nmos w=8u l=8u ng=1
xna2 na na vss vss sg13_lv_nmos w=8u l=8u ng=1
xna3 na na vss vss sg13_lv_nmos w=8u l=8u ng=1
xna4 na na vss vss sg13_lv_nmos w=8u l=8u ng=1
xnao1 vbp na vss vss sg13_lv_nmos w=8u l=8u ng=1
xnao2 vbp na vss vss sg13_lv_nmos w=8u l=8u ng=1
* (IB - Is) diode (4 units) and its copy (IB - Is)/2 (2 units) into the PMOS mirror
xnb1 nb nb vss vss sg13_lv_nmos w=8u l=8u ng=1
xnb2 nb nb vss vss sg13_lv_nmos w=8u l=8u ng=1
xnb3 nb nb vss vss sg13_lv_nmos w=8u l=8u ng=1
xnb4 nb nb vss vss sg13_lv_nmos w=8u l=8u ng=1
xnbo1 pd nb vss vss sg13_lv_nmos w=8u l=8u ng=1
xnbo2 pd nb vss vss sg13_lv_nmos w=8u l=8u ng=1
* PMOS mirror 1:1 (l=4u for output resistance): sources (IB - Is)/2 into vbp. vbp rises
* when IB - Is > IA, that is when gmb is above 1/Rt (currents too high): negative feedback,
* one high-impedance node (vbp, with its 6 pF and xcv), loop gain about 19 dB, 64-85 kHz.
xpd1 pd pd vdd vdd sg13_lv_pmos w=8u l=4u ng=1
xpd2 vbp pd vdd vdd sg13_lv_pmos w=8u l=4u ng=1

* ---- vbp referred to vdd: 2 pF MIM (36u x 36u) from vdd to vbp, so that supply steps and
* ramps move vbp with the input devices' sources (|Vgs| held) rather than with ground.
xcv vdd vbp cap_cmim w=36u l=36u

* ---- buffered copy of vcmref (vcb), the string's centre: NMOS pair (gates at half supply
* leave the 2-unit tail 0.08-0.22 V), PMOS mirror with its diode on the vcmref side, output
* vcb fed back to the other gate. Gate-driven: a bulk-driven pair's offset would be magnified
* by 1/(n-1), about 6.7, and gmb moves about 0.4% per mV of vcb. Pair 16u/4u (0.3 mV of Vt
* mismatch, 1 sigma); loads 16u/4u. It absorbs the string's top/bottom current difference:
* that difference over its gm is most of vcb's offset (-4.6 to +2.1 mV over the corners).
xbi1 bd vcmref bt vss sg13_lv_nmos w=16u l=4u ng=2
xbi2 vcb vcb bt vss sg13_lv_nmos w=16u l=4u ng=2
xbl1 bd bd vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xbl2 vcb bd vdd vdd sg13_lv_pmos w=16u l=4u ng=2
xbt1 bt ns vss vss sg13_lv_nmos w=8u l=8u ng=1
xbt2 bt ns vss vss sg13_lv_nmos w=8u l=8u ng=1

* ---- tapped rppd string, w=1u, centre at vcb. The taps a_k, b_k sit Rt(k)/2 above and
* below the centre; Rt(k) = Rt4 * 1.07^(4-k): geometric taps, 7% steps (DR3). The ends a0
* (fed by xms_top) and b0 (sunk by xnk) are the code-0 taps.
xrsa7 vcb a7 vss rppd w=1u l=254.77u
xrsa6 a7 a6 vss rppd w=1u l=17.57u
xrsa5 a6 a5 vss rppd w=1u l=18.83u
xrsa4 a5 a4 vss rppd w=1u l=20.16u
xrsa3 a4 a3 vss rppd w=1u l=21.60u
xrsa2 a3 a2 vss rppd w=1u l=23.12u
xrsa1 a2 a1 vss rppd w=1u l=24.77u
xrsa0 a1 a0 vss rppd w=1u l=26.51u
xrsb7 vcb b7 vss rppd w=1u l=254.77u
xrsb6 b7 b6 vss rppd w=1u l=17.57u
xrsb5 b6 b5 vss rppd w=1u l=18.83u
xrsb4 b5 b4 vss rppd w=1u l=20.16u
xrsb3 b4 b3 vss rppd w=1u l=21.60u
xrsb2 b3 b2 vss rppd w=1u l=23.12u
xrsb1 b2 b1 vss rppd w=1u l=24.77u
xrsb0 b1 b0 vss rppd w=1u l=26.51u

* ---- trim decoder: three inverters and two 8-to-1 transmission-gate trees, one for each
* well. The trees carry no DC current (the wells are their only load).
* inverters: minimum length, 2:1 P:N
xi0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi0p t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi1p t1b t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2p t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* transmission gates: NMOS 2u/0.13u, PMOS 4u/0.13u; three in series to each well. Their
* resistance with the well's capacitance is in the loop (bias_pm includes it).
* well A tree: level t0
xa0 a0 qa01 t0b t0 vdd vss bias_tg
xa1 a1 qa01 t0 t0b vdd vss bias_tg
xa2 a2 qa23 t0b t0 vdd vss bias_tg
xa3 a3 qa23 t0 t0b vdd vss bias_tg
xa4 a4 qa45 t0b t0 vdd vss bias_tg
xa5 a5 qa45 t0 t0b vdd vss bias_tg
xa6 a6 qa67 t0b t0 vdd vss bias_tg
xa7 a7 qa67 t0 t0b vdd vss bias_tg
* level t1
xa01 qa01 qa03 t1b t1 vdd vss bias_tg
xa23 qa23 qa03 t1 t1b vdd vss bias_tg
xa45 qa45 qa47 t1b t1 vdd vss bias_tg
xa67 qa67 qa47 t1 t1b vdd vss bias_tg
* level t2
xa03 qa03 wa t2b t2 vdd vss bias_tg
xa47 qa47 wa t2 t2b vdd vss bias_tg
* well B tree
xb0 b0 qb01 t0b t0 vdd vss bias_tg
xb1 b1 qb01 t0 t0b vdd vss bias_tg
xb2 b2 qb23 t0b t0 vdd vss bias_tg
xb3 b3 qb23 t0 t0b vdd vss bias_tg
xb4 b4 qb45 t0b t0 vdd vss bias_tg
xb5 b5 qb45 t0 t0b vdd vss bias_tg
xb6 b6 qb67 t0b t0 vdd vss bias_tg
xb7 b7 qb67 t0 t0b vdd vss bias_tg
xb01 qb01 qb03 t1b t1 vdd vss bias_tg
xb23 qb23 qb03 t1 t1b vdd vss bias_tg
xb45 qb45 qb47 t1b t1 vdd vss bias_tg
xb67 qb67 qb47 t1 t1b vdd vss bias_tg
xb03 qb03 wb t2b t2 vdd vss bias_tg
xb47 qb47 wb t2 t2b vdd vss bias_tg

* ---- start-up branch: the devices named xsu* (benches/bias_copy.py drops them by name).
* With no current, ns sits at 0 V: su is pulled high by the long weak PMOS and xsu1 pulls
* vbp down, which turns the PMOS devices on. Once Is flows, ns (0.15-0.26 V) lets xsu3
* hold su near 0 V, xsu1 turns off, and only the weak pull-up's current remains
* (11-60 nA: 0.2-0.7% of the bias current).
xsu2 su vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
xsu3 su ns vss vss sg13_lv_nmos w=2u l=1u ng=1
xsu1 vbp su vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends bias

* transmission gate of the trim trees (NMOS 2u/0.13u, PMOS 4u/0.13u)
.subckt bias_tg a b en enb vdd vss
xn a en b vss sg13_lv_nmos w=2u l=0.13u ng=1
xp a enb b vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends bias_tg
