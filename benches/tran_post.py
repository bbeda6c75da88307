"""Post of bench tran: selectivity and node common modes from power-up.

selectivity_db = G(100 kHz) - G(5 MHz), each tone's gain being its output amplitude over
its input amplitude at the IP's pins, taken over 40-60 us (2 periods of 100 kHz, 100 of
5 MHz). A dead or latched filter has no 100 kHz output: where G(100 kHz) is more than
PASSBAND_DB from 0 dB the ratio of two tones means nothing, so the post says so and prints
selectivity_db = 0, which fails the row with a number. Node CM errors (mean over the
window, against vcmref) are printed in mV, with their largest magnitude.
"""
import numpy as np

import lpfbench as lb
from meas import tones

F1, F2 = 100e3, 5e6
T0, T1 = 40e-6, 60e-6
PASSBAND_DB = 6.0


def post(folder):
    r = lb.read_raw(folder / "tran.raw")
    t = r.x.real
    vin = (r.v("inp") - r.v("inn")).real
    vout = (r.v("outp") - r.v("outn")).real
    try:
        g = {}
        for f in (F1, F2):
            a_in = tones.amplitude(t, vin, f, T0, T1)
            a_out = tones.amplitude(t, vout, f, T0, T1)
            g[f] = 20 * np.log10(a_out / a_in)
    except lb.MeasError as err:
        raise lb.BenchError(str(err)) from err
    lb.figure("g100k_db", g[F1])
    lb.figure("g5m_db", g[F2])
    if abs(g[F1]) > PASSBAND_DB:
        print(f"no passband: G(100 kHz) = {g[F1]:.1f} dB; selectivity_db is printed as 0")
        lb.figure("selectivity_db", 0.0)
    else:
        lb.figure("selectivity_db", g[F1] - g[F2])
    win = (t >= T0) & (t <= T1)
    ref = float(np.mean(r.v("vcmref").real[win]))
    worst = 0.0
    for name, (p, n) in lb.CM_PAIRS.items():
        cm = float(np.mean(0.5 * (r.v(p) + r.v(n)).real[win]))
        err = 1e3 * (cm - ref)
        lb.figure(f"cm_err_{name}_mv", err)
        worst = max(worst, abs(err))
    lb.figure("cm_err_max_mv", worst)


if __name__ == "__main__":
    lb.main(post, post=True)
