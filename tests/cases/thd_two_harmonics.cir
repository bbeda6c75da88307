******************************************************************************
* thd_two_harmonics.cir  known distorted tone for THD
******************************************************************************
* A known distorted differential signal for the THD measurement, no filter:
* outp - outn = 0.2 sin(330 kHz) + 2 mV sin(660 kHz, 30 deg) + 1 mV sin(990 kHz, 60 deg)
* (0.4 Vpp, second harmonic 1 %, third 0.5 %): THD = sqrt(1^2 + 0.5^2) % = 1.1180 %.
* Each side carries half, in opposite phase; sources in series add.
V1p outp p1 dc 0.3 sin(0 0.1 330k 0 0 0)
V2p p1 p2 sin(0 1m 660k 0 0 30)
V3p p2 0 sin(0 0.5m 990k 0 0 60)
V1n outn n1 dc 0.3 sin(0 0.1 330k 0 0 180)
V2n n1 n2 sin(0 1m 660k 0 0 210)
V3n n2 0 sin(0 0.5m 990k 0 0 240)
R1 outp outn 1meg
