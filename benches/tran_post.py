# ---------------------------------------------------------------------------
# tran_post.py  selectivity and node common modes after power-up
# ---------------------------------------------------------------------------

import numpy as np

import lpfbench as lb
from meas import tones

F1, F2 = 100e3, 5e6
# window of whole periods of both tones
T0, T1 = 40e-6, 60e-6
PASSBAND_DB = 6.0


def post(folder):
    r = lb.read_raw(folder / "tran.raw")
    t = r.x.real
    vin = (r.v("inp") - r.v("inn")).real
    vout = (r.v("outp") - r.v("outn")).real
    # gains from the IP's input pins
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
    # A dead or latched filter has no passband, and the ratio of its two tones means
    # nothing, so selectivity is printed as 0 to fail the row with a number.
    if abs(g[F1]) > PASSBAND_DB:
        print(f"no passband: G(100 kHz) = {g[F1]:.1f} dB; selectivity_db is printed as 0")
        lb.figure("selectivity_db", 0.0)
    else:
        lb.figure("selectivity_db", g[F1] - g[F2])

    # node CMs against vcmref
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
