******************************************************************************
* two_tones.cir  two known tones for selectivity
******************************************************************************
* Two known tones for the tone measurement, no filter:
* outp - outn = 0.5 sin(100 kHz) + 5 mV sin(5 MHz): A(5 MHz) is 40 dB below A(100 kHz).
* Each side carries half, in opposite phase; sources in series add.
V1p outp p1 dc 0.3 sin(0 0.25 100k 0 0 0)
V2p p1 0 sin(0 2.5m 5meg 0 0 0)
V1n outn n1 dc 0.3 sin(0 0.25 100k 0 0 180)
V2n n1 0 sin(0 2.5m 5meg 0 0 180)
R1 outp outn 1meg
