******************************************************************************
* cmfb.spice  master transconductor and common-mode error amplifier
******************************************************************************
.subckt cmfb vcmref vbp vcmc vdd vss
xmaster vcmref vbp vcmc mop mon vdd vss cmfb_master
* e and g tied: bench cmfb opens the loop between them, at M11's gate
xea mop mon vcmref e e vcmc vdd vss cmfb_ea
.ends cmfb

* ---- master
* the master gm with its inputs at a buffered copy of vcmref, loaded like a filter node
.subckt cmfb_master vcmref vbp vcmc mop mon vdd vss
xm vcw vcw mop mon vbp vcmc vdd vss gm

* ---- copy of vcmref for the master's input wells
* The two wells, forward-biased 0.33 V at ff 70 C, leak about 1.3 nA. The buffer supplies
* it, so the vcmref pin sees one gate. Its offset moves every cell's output CM about 1.5 mV
* per mV, so the pair is 16u/4u (0.3 mV, 1 sigma). Loads W/L 16 put the diode near the
* output's voltage (W/L 4 left a 2 mV systematic offset).
xr  rd vbp vdd vdd sg13_lv_pmos w=1u l=5u ng=1
xrd rd rd vss vss sg13_lv_nmos w=2u l=8u ng=1
xbt bt rd vss vss sg13_lv_nmos w=4u l=8u ng=1
xb1 bd vcmref bt vss sg13_lv_nmos w=16u l=4u ng=2
xb2 vcw vcw bt vss sg13_lv_nmos w=16u l=4u ng=2
xl1 bd bd vdd vdd sg13_lv_pmos w=64u l=4u ng=8
xl2 vcw bd vdd vdd sg13_lv_pmos w=64u l=4u ng=8
* 1 pF a side of MIM, the smallest filter node (C1 of biquad1, 1.08 pF): the master's
* output CM pole is one of the loop's poles, and the smallest node its worst case
xclp mop vss cap_cmim w=25.8u l=25.8u
xcln mon vss cap_cmim w=25.8u l=25.8u
xwlp mop vss cparasitic c=5f
xwln mon vss cparasitic c=5f
.ends cmfb_master

* ---- error amplifier
* A pseudo-differential NMOS pair with a PMOS mirror (no tail, no headroom at 0.57 V),
* then M11 into the diode M10, whose gate is vcmc, so that vcmc follows the NMOS threshold
* over the corners and the amplifier spans only a current ratio. A single stage driving
* M5/M6 directly had to swing vcmc from 0.47 V at slow to 0.14 V at fast, past both ends
* of its range. Output CM high: more current in M6a/M6b, e falls, M11 feeds M10 more,
* vcmc rises, less degeneration under the loads, the loads sink more, output CM back down.
.subckt cmfb_ea mop mon vcmref e g vcmc vdd vss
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
* dominant pole at e: 4.8 pF in series with 120 kOhm of rppd (w=1u l=470u). The zero at
* about 270 kHz gives back the phase that vbp takes from the loop: the cells' output CM
* reaches vbp through their input devices' gate-drain capacitance, and vbp returns it into
* the master's inputs. Half the capacitor returns to vdd and half to vss, so that at
* power-up e starts near mid-supply and vcmc near its final value. All to vdd held vcmc low
* through the ramp and the outputs' CM at the rail, and e then slewed down at the first
* stage's few nA at ss 0 C (start-up 27 us). All to vss ran vcmc to the other rail.
xcc ez vdd cap_cmim w=40u l=40u
xcc2 ez vss cap_cmim w=40u l=40u
xrz e ez vss rppd w=1u l=470u
* second stage: M11 W/L 48 (24 fingers of 4u; one 48u finger read a 0.15 V higher
* threshold) delivers the slow corner's current with e above the first stage's floor
* (e 0.22 V at slow, 0.32 V at tt, 0.49 V at fast); M10 W/L 2, a quarter of a cell's M5: its 1/gm
* against the 20 gates on vcmc is the loop's third pole
xm11 vcmc g vdd vdd sg13_lv_pmos w=96u l=2u ng=24
xm10 vcmc vcmc vss vss sg13_lv_nmos w=4u l=2u
xwd7 d7 vss cparasitic c=5f
xwe e vss cparasitic c=5f
xwvc vcmc vss cparasitic c=5f
.ends cmfb_ea
