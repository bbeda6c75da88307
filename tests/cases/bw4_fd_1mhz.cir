******************************************************************************
* bw4_fd_1mhz.cir  ideal Butterworth, 1 MHz, fully differential
******************************************************************************
* Ideal fourth-order Butterworth low-pass, fc = 1 MHz, fully differential.
* Input inp/inn (ac +-0.5: 1 V differential), output outp/outn.
* Two Gm-C biquads of ideal differential transconductors: each is a pair of
* VCCS (G) elements, +gm*vd into the p node and -gm*vd into the n node; each
* node has 2C to ground (C differential), so w0 = gm/C. Negative feedback is
* made by crossing a pair, as on silicon. Q 0.5412 then 1.3066 (Butterworth).
* An ideal CMFB on every node pair sinks gcm*(vp + vn)/2 from each side: it sets
* the common mode and leaves the differential signal untouched.
.param fc=1e6
.param gm=10u
.param c={gm/(2*3.141592653589793*fc)}
.param q1=0.5412
.param q2=1.3066
.param gcm=10u
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
* biquad 1: input Gm1, feedback from (b) crossed, damping gm/Q1
G11p 0 ap inp inn {gm}
G11n 0 an inn inp {gm}
G12p 0 ap bn bp {gm}
G12n 0 an bp bn {gm}
G13p 0 ap an ap {gm/q1}
G13n 0 an ap an {gm/q1}
C11p ap 0 {2*c}
C11n an 0 {2*c}
G14p 0 bp ap an {gm}
G14n 0 bn an ap {gm}
C12p bp 0 {2*c}
C12n bn 0 {2*c}
* biquad 2
G21p 0 dp bp bn {gm}
G21n 0 dn bn bp {gm}
G22p 0 dp outn outp {gm}
G22n 0 dn outp outn {gm}
G23p 0 dp dn dp {gm/q2}
G23n 0 dn dp dn {gm/q2}
C21p dp 0 {2*c}
C21n dn 0 {2*c}
G24p 0 outp dp dn {gm}
G24n 0 outn dn dp {gm}
C22p outp 0 {2*c}
C22n outn 0 {2*c}
* ideal CMFB, one a node pair
Gcmap ap 0 ap 0 {gcm/2}
Gcmaa ap 0 an 0 {gcm/2}
Gcman an 0 ap 0 {gcm/2}
Gcmab an 0 an 0 {gcm/2}
Gcmbp bp 0 bp 0 {gcm/2}
Gcmba bp 0 bn 0 {gcm/2}
Gcmbn bn 0 bp 0 {gcm/2}
Gcmbb bn 0 bn 0 {gcm/2}
Gcmdp dp 0 dp 0 {gcm/2}
Gcmda dp 0 dn 0 {gcm/2}
Gcmdn dn 0 dp 0 {gcm/2}
Gcmdb dn 0 dn 0 {gcm/2}
Gcmop outp 0 outp 0 {gcm/2}
Gcmoa outp 0 outn 0 {gcm/2}
Gcmon outn 0 outp 0 {gcm/2}
Gcmob outn 0 outn 0 {gcm/2}
