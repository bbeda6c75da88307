# ---------------------------------------------------------------------------
# startup_post.py  bias and output settling after the ramp, idle power
# ---------------------------------------------------------------------------

import argparse

import numpy as np

import lpfbench as lb

I_TYP_A = 119e-6       # typical design value of the IP's supply current, tt 0.6 V 27 C
SETTLE_FRAC = 0.02
I_WINDOW_FRAC = 0.30
VOCM_MAX_V = 0.050
T_FINAL = (50e-6, 60e-6)
# outputs' own final values, after biquad2's CM ring (DR1)
CM_TOL_V = 5e-3
T_CM_FINAL = (90e-6, 100e-6)


def t_within(t, v, final, tol):
    """Time after which |v - final| stays within tol."""
    out = np.abs(v - final) > tol
    if not out.any():
        return float(t[0])
    k = int(np.nonzero(out)[0][-1])
    return float(t[min(k + 1, len(t) - 1)])


def t_settle(t, i, final):
    """Time after which |i - final| stays within SETTLE_FRAC of final."""
    return t_within(t, i, final, SETTLE_FRAC * abs(final))


def final_of(t, v, window):
    """Mean of v over the window, and v's peak-to-peak inside it."""
    win = (t >= window[0]) & (t <= window[1])
    if win.sum() < 10:
        raise lb.BenchError(f"the start-up run ends at {t[-1] * 1e6:.1f} us, before its final "
                            f"window {window[0] * 1e6:g}-{window[1] * 1e6:g} us")
    return float(np.mean(v[win])), float(np.ptp(v[win]))


def post(folder, ramp=0.0):
    """Figures of a run whose last supply ramp starts at ramp seconds; times count from it."""
    r = lb.read_raw(folder / "startup.raw")
    keep = r.x.real >= ramp
    t = r.x.real[keep] - ramp
    # The IP's supply current stands for the bias, because every current in the filter
    # is a copy of the bias's.
    idd = -r.v("i(vddip)").real[keep]
    win = (t >= T_FINAL[0]) & (t <= T_FINAL[1])
    if win.sum() < 10:
        raise lb.BenchError("the start-up run is shorter than its final window")
    cm_settle = 0.0
    for node in ("outp", "outn"):
        v = r.v(node).real[keep]
        final_v, moving = final_of(t, v, T_CM_FINAL)
        # An output still moving in its final window has no final value to settle to, so
        # the run's length is printed.
        if moving > CM_TOL_V:
            print(f"{node} not settled: it moves {1e3 * moving:.1f} mV peak to peak in "
                  f"{T_CM_FINAL[0] * 1e6:g}-{T_CM_FINAL[1] * 1e6:g} us, "
                  f"over {1e3 * CM_TOL_V:g} mV; cm_settle_us is the run's length")
            cm_settle = max(cm_settle, float(t[-1]))
        else:
            cm_settle = max(cm_settle, t_within(t, v, final_v, CM_TOL_V))
    final = float(np.mean(idd[win]))
    vdd = float(np.mean(r.v("vdd").real[keep][win]))
    vocm = float(np.mean(0.5 * (r.v("outp") + r.v("outn")).real[keep][win]))
    vref = float(np.mean(r.v("vcmref").real[keep][win]))
    iref = r.v("i(vrefpin)").real[keep]
    ipin = float(np.mean(iref[win]))
    ipeak = float(np.max(np.abs(iref[t < T_FINAL[0]])))
    ts = t_settle(t, idd, final)
    # A dead or latched bias settles too, so the final current and output CM must also
    # be near their design values, or the run's length is printed for both (DR9).
    alive = abs(final / I_TYP_A - 1.0) <= I_WINDOW_FRAC
    centred = abs(vocm - vref) <= VOCM_MAX_V
    if not (alive and centred):
        print(f"not settled: final current {final * 1e6:.2f} uA (typical {I_TYP_A * 1e6:g} uA "
              f"+/- {I_WINDOW_FRAC:.0%}), output CM {1e3 * (vocm - vref):+.1f} mV from vcmref")
        ts = float(t[-1])
        cm_settle = float(t[-1])
    lb.figure("t_settle_us", ts * 1e6)
    lb.figure("cm_settle_us", cm_settle * 1e6)
    lb.figure("idd_final_ua", final * 1e6)
    lb.figure("power_uw", vdd * final * 1e6)
    lb.figure("vocm_err_mv", 1e3 * (vocm - vref))
    # vcmref feeds gates and wells only (DR6)
    lb.figure("iref_pin_na", ipin * 1e9)
    # the pin's gates and wells charging during power-up, which the source must carry
    lb.figure("iref_peak_na", ipeak * 1e9)


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--ramp-us", type=float, default=0.0,
                    help="start of the supply ramp that the figures count from")
    args = ap.parse_args()
    lb.main(lambda folder: post(folder, args.ramp_us * 1e-6), post=True)
