******************************************************************************
* bw4_se_1mhz.cir  ideal Butterworth, 1 MHz, single-ended core
******************************************************************************
* Ideal fourth-order Butterworth low-pass, fc = 1 MHz, single-ended core with a
* differential output pair (outp - outn = the filter's output; in = its input).
* Two Gm-C biquads (two-integrator loops) of ideal VCCS (G) and capacitors:
*   C s v1 = gm (vin - v2) - (gm/Q) v1,  C s v2 = gm v1
*   v2/vin = w0^2 / (s^2 + s w0/Q + w0^2),  w0 = gm/C,  DC gain 1.
* Q of the two sections: 1/(2 cos(3 pi/8)) = 1.3066 and 1/(2 cos(pi/8)) = 0.5412.
* A Gxx 0 n a b g element injects g*(v(a) - v(b)) into node n.
.param fc=1e6
.param gm=10u
.param c={gm/(2*3.141592653589793*fc)}
.param q1=0.5412
.param q2=1.3066
Vin in 0 dc 0 ac 1
* biquad 1, Q = 0.5412
G11 0 a in b {gm}
G13 0 a a 0 {-gm/q1}
C11 a 0 {c}
G14 0 b a 0 {gm}
C12 b 0 {c}
* biquad 2, Q = 1.3066
G21 0 d b e {gm}
G23 0 d d 0 {-gm/q2}
C21 d 0 {c}
G24 0 e d 0 {gm}
C22 e 0 {c}
* differential output pair: outp - outn = v(e)
E1 outp 0 e 0 0.5
E2 outn 0 e 0 -0.5
