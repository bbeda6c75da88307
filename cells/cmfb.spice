* cmfb: master common-mode feedback, 0.57-0.66 V, IHP SG13G2.
* A master gm cell with both inputs at vcmref and its outputs loaded like a filter node,
* and a pseudo-differential gate-driven NMOS error amplifier with a PMOS mirror load,
* followed by a stage that turns its output into vcmc, the gate voltage of an NMOS diode,
* which goes to every gm cell (the master included) as a mirror line. The gm cell's sense
* node is not one of its ports, so the error amplifier senses the master's output CM at
* its own gates: one input device on each master output against two at vcmref (the
* master carries no differential signal, so the sum of the two currents follows the
* output CM).
* Negative feedback: output CM high -> more current in M6a/M6b -> e falls -> M11 feeds the
* diode M10 more -> vcmc rises -> less degeneration under the loads -> the loads sink more
* -> output CM back down.
*
* vcmref  common-mode reference (gates and wells only)
* vbp     gate of the input devices, from the bias
* vcmc    correction to every gm cell (gates only)
*
* The block is two parts so that the loop bench (benches/cmfb.sp) can break the line
* between them with the very same parts: cmfb_master and cmfb_ea.
.subckt cmfb vcmref vbp vcmc vdd vss
xmaster vcmref vbp vcmc mop mon vdd vss cmfb_master
xea mop mon vcmref vcmc vdd vss cmfb_ea
.ends cmfb

* the master gm with its inputs at vcmref, loaded like a filter node
.subckt cmfb_master vcmref vbp vcmc mop mon vdd vss
xm vcmref vcmref mop mon vbp vcmc vdd vss gm
* 1 pF a side of MIM, the smallest filter node (C1 of biquad1, 1.08 pF): the master's
* output CM pole is one of the loop's poles, and the smallest node its worst case
xclp mop vss cap_cmim w=25.8u l=25.8u
xcln mon vss cap_cmim w=25.8u l=25.8u
.ends cmfb_master

* error amplifier, two stages:
*  1. NMOS pseudo-differential pair (no tail: no headroom at 0.57 V) with a PMOS mirror
*     load, the diode on the vcmref side, output e on the sensing side: e falls as the
*     master's output CM rises. Cc (with a series zero resistor, to vdd) at e sets the
*     loop's dominant pole.
*  2. M11 (PMOS, gate e) drives the NMOS diode M10, whose gate voltage is vcmc: the
*     correction reaches the cells as a current mirrored into their M5/M6 (a triode
*     "output" at slow), so vcmc follows the NMOS threshold over the corners and only
*     the current ratio (M10: 3.6 uA at slow, 1.1 at tt, 0.3 at fast) is left for the
*     amplifier to span.
*     A single stage driving M5/M6 directly had to swing vcmc from 0.47 V at slow to
*     0.14 V at fast, past both ends of its range (loop gain 9 dB slow, 13 dB fast).
.subckt cmfb_ea mop mon vcmref vcmc vdd vss
* inputs: four equal devices, W/L 1/64, about 40 nA each at tt at Vgs = vdd/2: a low
* transconductance keeps Cc on-chip; long for gain and matching; each its own instance
xm6a e mop vss vss sg13_lv_nmos w=0.25u l=16u
xm6b e mon vss vss sg13_lv_nmos w=0.25u l=16u
xm7a d7 vcmref vss vss sg13_lv_nmos w=0.25u l=16u
xm7b d7 vcmref vss vss sg13_lv_nmos w=0.25u l=16u
* PMOS mirror: wide for weak inversion, so d7 and e sit at similar voltages (low
* systematic offset), long for output resistance
xm8 d7 d7 vdd vdd sg13_lv_pmos w=16u l=4u
xm9 e d7 vdd vdd sg13_lv_pmos w=16u l=4u
* dominant pole at e: 4.8 pF (56.6u x 56.6u) in series with 80 kOhm of rppd (w=1u l=314u,
* 80.7 kOhm at tt): the zero at about 410 kHz, above the crossover (about 220-240 kHz at
* tt and fast), gives back the phase that the bias's own vbp (not a stiff source) takes
* from the loop (the first cut on the bias, with the gm's earlier 100 fF: 55 deg at tt, 54
* at fast). Half the first cut's 9.6 pF: the loop settles after the bias's start-up in a
* few us at tt and fast; 3.2 pF / 120 kOhm gained 1 us more at tt with a 470 kHz
* crossover at ff 0.57 V 70 C, not taken.
* Returned to vdd, not vss: at power-up, with every node at 0 V, the capacitor carries e
* up with the supply, M11 stays off and vcmc low while the supply ramps; the master's
* output CM then rises as the bias starts, and M6a/M6b, driven far above their quiescent
* 40 nA, pull e down fast. To vss it held e at 0 V, M11 fully on, and vcmc ran to
* 0.55 V during the ramp, then slewed back at the first stage's 0.1 uA (50 us).
xcc ez vdd cap_cmim w=56.6u l=56.6u
xrz e ez vss rppd w=1u l=314u
* second stage: M11 W/L 48 (24 fingers of 4u; one 48u finger read a 0.15 V higher
* threshold) delivers the slow corner's current with e above the first stage's floor
* (e 0.17 V at slow, 0.31 V at tt, 0.50 V at fast); M10 W/L 2, half a cell's M5: its 1/gm
* against the 18 gates on vcmc is the loop's third pole
xm11 vcmc e vdd vdd sg13_lv_pmos w=96u l=2u ng=24
xm10 vcmc vcmc vss vss sg13_lv_nmos w=4u l=2u
xwd7 d7 vss cparasitic c=5f
xwe e vss cparasitic c=5f
xwvc vcmc vss cparasitic c=5f
.ends cmfb_ea
