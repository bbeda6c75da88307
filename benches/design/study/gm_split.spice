******************************************************************************
* gm_split.spice  study cell, master-set loads and a bulk-driven sense
******************************************************************************
* The loads' gates take the master's line vcmc alone. The cell's own common mode is held
* by a PMOS pair driven at its wells from the sense node, which adds its current.
.subckt gm inp inn outp outn vbp vcmc vdd vss cff=10u

* ---- input pair, as the filter's cell
xm1 outn vbp vdd inp sg13_lv_pmos w=20u l=5u ng=4
xm2 outp vbp vdd inn sg13_lv_pmos w=20u l=5u ng=4

* ---- loss cancellation
xm7 outp vbp vdd outn sg13_lv_pmos w=0.8u l=5u ng=1
xm8 outn vbp vdd outp sg13_lv_pmos w=0.8u l=5u ng=1

* ---- loads on the master's line, long
xm3 outp vcmc vss vss sg13_lv_nmos w=16u l=16u ng=2
xm4 outn vcmc vss vss sg13_lv_nmos w=16u l=16u ng=2

* ---- common-mode sense: strings, feed-forward, wells of xc1 and xc2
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
* G_cm of one gmb a side: the input device's size
xc1 outp vbp vdd sn sg13_lv_pmos w=20u l=5u ng=4
xc2 outn vbp vdd sn sg13_lv_pmos w=20u l=5u ng=4
.ends gm
