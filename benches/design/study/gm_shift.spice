******************************************************************************
* gm_shift.spice  study cell, load gates shifted by the master's current
******************************************************************************
* The loads' gates sit on the sense node, which the master's current (xmi, gate vcmc)
* pulls below the outputs' CM through the cell's own sense strings.
.subckt gm inp inn outp outn vbp vcmc vdd vss cff=10u

* ---- input pair, as the filter's cell
xm1 outn vbp vdd inp sg13_lv_pmos w=20u l=5u ng=4
xm2 outp vbp vdd inn sg13_lv_pmos w=20u l=5u ng=4

* ---- loss cancellation
xm7 outp vbp vdd outn sg13_lv_pmos w=1.6u l=5u ng=1
xm8 outn vbp vdd outp sg13_lv_pmos w=1.6u l=5u ng=1

* ---- loads, wide and short over 25 mV of rppd
xm3 outp sn s3 vss sg13_lv_nmos w=128u l=1u ng=16
xm4 outn sn s4 vss sg13_lv_nmos w=128u l=1u ng=16
xr3 s3 vss vss rppd w=1u l=18u
xr4 s4 vss vss rppd w=1u l=18u

* ---- common-mode sense
xs1 outp vdd sp1 vss sg13_lv_nmos w=0.15u l=50u
xs2 sp1  vdd sp2 vss sg13_lv_nmos w=0.15u l=50u
xs3 sp2  vdd sp3 vss sg13_lv_nmos w=0.15u l=50u
xs4 sp3  vdd sn  vss sg13_lv_nmos w=0.15u l=50u
xs5 outn vdd sq1 vss sg13_lv_nmos w=0.15u l=50u
xs6 sq1  vdd sq2 vss sg13_lv_nmos w=0.15u l=50u
xs7 sq2  vdd sq3 vss sg13_lv_nmos w=0.15u l=50u
xs8 sq3  vdd sn  vss sg13_lv_nmos w=0.15u l=50u
xcfp outp sn cap_cmim w={cff} l={cff}
xcfn outn sn cap_cmim w={cff} l={cff}

* ---- shift current, 1-45 nA
xmi sn vcmc vss vss sg13_lv_nmos w=0.15u l=10u
.ends gm
