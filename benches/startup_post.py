# ---------------------------------------------------------------------------
# startup_post.py  bias settling after the supply ramp, idle power
# ---------------------------------------------------------------------------

import numpy as np

import lpfbench as lb

I_TYP_A = 119e-6       # typical design value of the IP's supply current, tt 0.6 V 27 C
SETTLE_FRAC = 0.02
I_WINDOW_FRAC = 0.30
VOCM_MAX_V = 0.050
T_FINAL = (50e-6, 60e-6)


def t_settle(t, i, final):
    """Time after which |i - final| stays within SETTLE_FRAC of final."""
    out = np.abs(i - final) > SETTLE_FRAC * abs(final)
    if not out.any():
        return float(t[0])
    k = int(np.nonzero(out)[0][-1])
    return float(t[min(k + 1, len(t) - 1)])


def post(folder):
    r = lb.read_raw(folder / "startup.raw")
    t = r.x.real
    # The IP's supply current stands for the bias, because every current in the filter
    # is a copy of the bias's.
    idd = -r.v("i(vddip)").real
    win = (t >= T_FINAL[0]) & (t <= T_FINAL[1])
    if win.sum() < 10:
        raise lb.BenchError("the start-up run is shorter than its final window")
    final = float(np.mean(idd[win]))
    vdd = float(np.mean(r.v("vdd").real[win]))
    vocm = float(np.mean(0.5 * (r.v("outp") + r.v("outn")).real[win]))
    vref = float(np.mean(r.v("vcmref").real[win]))
    ipin = float(np.mean(r.v("i(vrefpin)").real[win]))
    ts = t_settle(t, idd, final)
    # A dead or latched bias settles too, so the final current and output CM must also
    # be near their design values, or the run's length is printed (DR9).
    alive = abs(final / I_TYP_A - 1.0) <= I_WINDOW_FRAC
    centred = abs(vocm - vref) <= VOCM_MAX_V
    if not (alive and centred):
        print(f"not settled: final current {final * 1e6:.2f} uA (typical {I_TYP_A * 1e6:g} uA "
              f"+/- {I_WINDOW_FRAC:.0%}), output CM {1e3 * (vocm - vref):+.1f} mV from vcmref")
        ts = float(t[-1])
    lb.figure("t_settle_us", ts * 1e6)
    lb.figure("idd_final_ua", final * 1e6)
    lb.figure("power_uw", vdd * final * 1e6)
    lb.figure("vocm_err_mv", 1e3 * (vocm - vref))
    # vcmref feeds gates and wells only (DR6)
    lb.figure("iref_pin_na", ipin * 1e9)


if __name__ == "__main__":
    lb.main(post, post=True)
