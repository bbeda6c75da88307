******************************************************************************
* fixture.inc  bench fixture around lpf, shared by every deck
******************************************************************************
* trim code 0-7, 4 nominal
.param code=4
.param b2={floor(code/4)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
* vcmref from a divider of the deck's bench supply vb (DR6): 100 kOhm Thevenin, the
* datasheet's most, with 1 pF of pin and wiring
rref1 vb vcmref_div 200k
rref2 vcmref_div 0 200k
cref vcmref_div 0 1p
* 0 V ammeter: the current into the IP's vcmref pin (DR6: gates and wells only)
vrefpin vcmref_div vcmref dc 0
* each trim pin tied to the bench supply or ground through its own resistor
et2 t2s 0 vb 0 {b2}
rt2 t2s t2 10k
et1 t1s 0 vb 0 {b1}
rt1 t1s t1 10k
et0 t0s 0 vb 0 {b0}
rt0 t0s t0 10k
* the driver: input CM at half the bench supply, the deck's signal sig (volts
* differential, to ground) split into two halves, and 10 kOhm of source a side
ecm scm 0 vb 0 0.5
esp sp scm sig 0 0.5
esn sn scm sig 0 -0.5
rsp sp inp 10k
rsn sn inn 10k
* the next stage: 0.25 pF a side (counted in biquad2's C2)
.param cload=0.25p
clp outp 0 {cload}
cln outn 0 {cload}
* The IP takes the deck's own source vdd, apart from vb, so that its supply current is
* measured alone.
xdut inp inn outp outn vcmref t2 t1 t0 vdd 0 lpf
