******************************************************************************
* gm.spice  bulk-driven pseudo-differential transconductor
******************************************************************************
.subckt gm inp inn outp outn vbp vcmc vdd vss cff=10u

* ---- input pair
* l=5u: gds/gmb about 0.02, HD3 0.26% at tt and 0.36% at ff 70 C for 0.4 Vpp (l=2u:
* 0.035, 0.43% and 0.59%); w=20u leaves vbp 0.035 V at ss 0 C 0.57 V for the slow
* code's 14.2 uS. Bulk input capacitance 250 fF a device.
xm1 outn vbp vdd inp sg13_lv_pmos w=20u l=5u ng=4
xm2 outp vbp vdd inn sg13_lv_pmos w=20u l=5u ng=4

* ---- loss cancellation
* wells cross-coupled to the outputs: about -0.05 gmb differential and +0.05 gmb common
* mode, the static part of the drains' conductance; each in its own n-well
xm7 outp vbp vdd outn sg13_lv_pmos w=0.8u l=5u ng=1
xm8 outn vbp vdd outp sg13_lv_pmos w=0.8u l=5u ng=1

* ---- loads
* fixed part, sized for fast (most of the side current there)
xm3a outp sn vss vss sg13_lv_nmos w=3.2u l=8u
xm4a outn sn vss vss sg13_lv_nmos w=3.2u l=8u
* corrected part, W/L 128: at ss 0 C 0.57 V its Vgs leaves about 50 mV across M5
* under the 0.285 V output CM (W/L 28 left 25 mV and a loss of 0.19 gmb)
xm3b outp sn slp vss sg13_lv_nmos w=128u l=1u ng=16
xm4b outn sn sln vss sg13_lv_nmos w=128u l=1u ng=16
* degeneration gated by the master's correction
xm5 slp vcmc vss vss sg13_lv_nmos w=16u l=2u
xm6 sln vcmc vss vss sg13_lv_nmos w=16u l=2u

* ---- common-mode sense
* 4 x 0.15u/50u a side, gate vdd: about 22 MOhm at fast 70 C, loss under 0.004 gmb
xs1 outp vdd sp1 vss sg13_lv_nmos w=0.15u l=50u
xs2 sp1  vdd sp2 vss sg13_lv_nmos w=0.15u l=50u
xs3 sp2  vdd sp3 vss sg13_lv_nmos w=0.15u l=50u
xs4 sp3  vdd sn  vss sg13_lv_nmos w=0.15u l=50u
xs5 outn vdd sq1 vss sg13_lv_nmos w=0.15u l=50u
xs6 sq1  vdd sq2 vss sg13_lv_nmos w=0.15u l=50u
xs7 sq2  vdd sq3 vss sg13_lv_nmos w=0.15u l=50u
xs8 sq3  vdd sn  vss sg13_lv_nmos w=0.15u l=50u

* ---- power-up hold
* Until some 15 us after the bias has started, the gates xh1-xh4 tie sn to the outputs:
* the strings alone (hundreds of MOhm at ss 0 C) left sn, and the filter's CM, on a tail of
* some 100 us. The PMOS halves pass the outputs' overshoot near vdd at power-up. xdp's
* current follows the bias, so the delay is about the same at every corner.
* 16u: at ss 0 C 0.57 V each half has about 0.27 V of gate drive; at 2u the hold left the
* outputs' CM 90 mV high and start-up took 37.8 us there
xh1 outp h  sn vss sg13_lv_nmos w=16u l=0.13u
xh2 outn h  sn vss sg13_lv_nmos w=16u l=0.13u
xh3 outp dn sn vdd sg13_lv_pmos w=16u l=0.13u
xh4 outn dn sn vdd sg13_lv_pmos w=16u l=0.13u
* l=15u: at l=10u the hold released before the master had brought the outputs' CM to
* vcmref at 0.66 V, and the CM crept up on the sense strings (25.4 us at slow 0 C 0.66 V)
xdp dn vbp vdd vdd sg13_lv_pmos w=0.3u l=15u ng=1
xcd dn vss cap_cmim w=18u l=18u
* weak and long: 0.17 uA at most while dn crosses over at fast 70 C 0.66 V; 0.5u/0.5u and
* 1u/0.5u drew 1.25 uA a cell, 8% of the filter's current for some 2 us. Its threshold
* sits above dn's leftover after a power cycle.
xin h dn vss vss sg13_lv_nmos w=0.15u l=8u
xip h dn vdd vdd sg13_lv_pmos w=1u l=2u
* re-arms the hold after a power cycle: on only while dn is above vdd, so it drains xcd as
* the supply falls (dn kept 0.29 V through 20 us at 0 V without it, and the hold did not
* re-arm). An NMOS diode to vdd instead leaked into dn at fast 70 C and cut the hold short.
xdr vss vdd dn vdd sg13_lv_pmos w=16u l=0.13u

* feed-forward, 150 fF a side at cff=10u. The sense node's gates take C_ff / (C_ff +
* C_sense) of the outputs' CM above a few kHz, and that share of G_cm must hold the
* section's CM loop (two inverting stages): biquad2 takes cff=17u (436 fF) and 14u.
xcfp outp sn cap_cmim w={cff} l={cff}
xcfn outn sn cap_cmim w={cff} l={cff}
.ends gm
