* gm: unit bulk-driven pseudo-differential transconductor, 0.57-0.66 V, IHP SG13G2.
* i(outp) - i(outn) into the load = gmb * (v(inp) - v(inn)), gmb = 12.6 uS set by vbp.
* Input and output common mode at vcmref (about vdd/2, from outside).
*
* inp, inn    bulk inputs (each input device in its own n-well)
* outp, outn  outputs; M1 (bulk inp) drains into outn, M2 (bulk inn) into outp
* vbp         gate of the input devices, from the constant-gmb bias (sees gates only)
* vcmc        correction from the master CMFB: gates of M5/M6 only
*
* Common mode: the loads M3/M4 take their gates from the cell's own sense node sn, which
* triode NMOS strings (S1-S8) with feed-forward MIM capacitors hold at the output CM, so
* each output sees about the loads' transconductance for common mode and a quiet gate for
* differential signals. Each load is a fixed part (M3a/M4a, sized for fast) and a part
* whose source sits on a triode device gated by vcmc (M3b/M4b on M5/M6): the master raises
* vcmc at slow, lowers it at fast, so the loads carry the whole side current at every
* corner and there is no parallel sink.
.subckt gm inp inn outp outn vbp vcmc vdd vss
* input pair: about 3.5 uA a side at vbp for gmb = 12.6 uS (gmb/I about 3.6 /V, within
* the 3.8 uA a side of the budget); w and l as the interface sets them (shorter raises
* go, longer adds well capacitance on the filter nodes)
xm1 outn vbp vdd inp sg13_lv_pmos w=16u l=2u ng=4
xm2 outp vbp vdd inn sg13_lv_pmos w=16u l=2u ng=4
* loads, each of two NMOS with their gates on sn, so that all of the side current flows
* in devices that sense the CM (no parallel sink). Shares of the side current from an op
* of the design bench (M3a / M3b): tt 27 / 73%, slow 9 / 91%, fast 75 / 25%.
*  M3a/M4a, source at vss: W/L 0.4, the fixed part, sized to stay under the side current
*    at fast (2.5 uA there) and to set G_cm there; wider (W/L 0.5) left M3b so little at
*    fast that vcmc fell under 0.1 V and the master loop's gain to 24 dB; l=8u for drain
*    conductance (0.31 uS at tt, against 0.30 uS at l=4u with half the current) and 1/f
*    noise.
*  M3b/M4b, source on M5/M6: W/L 28 carries nearly all of the side current at slow
*    (Vgs = 0.285 V, 0 C: about 0.37 uA per unit W/L) with margin, so that vcmc still
*    has leverage there (at W/L 20 the loads ran out of strength at slow); l=1u keeps
*    their gate capacitance on sn small against the feed-forward capacitors, so the sense
*    still works above its RC corner (with l=2u the master loop's second pole fell near
*    50 kHz)
xm3a outp sn vss vss sg13_lv_nmos w=3.2u l=8u
xm4a outn sn vss vss sg13_lv_nmos w=3.2u l=8u
xm3b outp sn slp vss sg13_lv_nmos w=28u l=1u ng=4
xm4b outn sn sln vss sg13_lv_nmos w=28u l=1u ng=4
* degeneration under M3b/M4b, gate vcmc: W/L 4, twice the master's diode M10, so each
* carries a mirrored share of the correction current: 25 mV across it at slow (vcmc
* about 0.36 V), 0.10 V at tt (0.24 V), 0.25 V at fast (0.12 V, M3b/M4b mostly off).
* vcmc moves the loads' current both ways about the fixed part; one per side so that it
* also raises M3b's r_out (about 16x at tt)
xm5 slp vcmc vss vss sg13_lv_nmos w=8u l=2u
xm6 sln vcmc vss vss sg13_lv_nmos w=8u l=2u
* common-mode sense: 4 x (0.15u/50u) NMOS in series a side, gate at vdd (Vgs about vdd/2):
* one 0.15u/10u device measured 1.1 MOhm at fast, 2.3 at tt, 11.7 at slow (at vdd/2), so
* the 200 um string is about 22 MOhm a side at fast, 70 C (over 250/gmb: node loss under
* 0.004 gmb) and moves only about 2x from tt to fast (a PMOS string, gate at vss, 10x)
xs1 outp vdd sp1 vss sg13_lv_nmos w=0.15u l=50u
xs2 sp1 vdd sp2 vss sg13_lv_nmos w=0.15u l=50u
xs3 sp2 vdd sp3 vss sg13_lv_nmos w=0.15u l=50u
xs4 sp3 vdd sn vss sg13_lv_nmos w=0.15u l=50u
xs5 outn vdd sq1 vss sg13_lv_nmos w=0.15u l=50u
xs6 sq1 vdd sq2 vss sg13_lv_nmos w=0.15u l=50u
xs7 sq2 vdd sq3 vss sg13_lv_nmos w=0.15u l=50u
xs8 sq3 vdd sn vss sg13_lv_nmos w=0.15u l=50u
* feed-forward capacitors, 250 fF a side: make the sense linear above its RC corner
* (a few kHz). Against the loads' gates on sn (about 1 pF), they set the cell's CM
* conductance between that corner and the filter nodes' own poles; with 100 fF it fell to
* about 0.2 gmb there and the CM ring of each biquad (two inverting CM stages) had a
* gain of several: the filter's CM relaxed rail to rail with a 15-20 us period (startup
* and tran at tt). 250 fF stops it (CM within about 1 mV, startup 20 us at tt); each adds
* to its filter node, which the biquads' MIM capacitors take out.
xcfp outp sn cap_cmim w=12.9u l=12.9u
xcfn outn sn cap_cmim w=12.9u l=12.9u
* estimated wire loads
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
xwsn sn vss cparasitic c=5f
.ends gm
