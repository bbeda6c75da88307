# ---------------------------------------------------------------------------
# cutoff.py  -3 dB cutoff and DC gain after trim, cutoff at code 4
# ---------------------------------------------------------------------------

import lpfbench as lb
from ac_post import INVERTED_DB


def gain_db_of(env, tag):
    """Signed DC gain of the AC that fc_at_point wrote under tag, as bench ac reads it."""
    r = lb.read_raw(env.dir / f"{tag}_ac.raw")
    f, h = lb.mac.response(r, "outp", "outn", "inp", "inn")
    try:
        gain_db, sign = lb.mac.dc_gain(f, h)
    except lb.MeasError as err:
        raise lb.BenchError(f"{tag}: {err}") from err
    if sign < 0:
        print(f"inverted at the trimmed code: the signed DC gain is -{10 ** (gain_db / 20):.4f}; "
              f"gain_trim_db is printed as {INVERTED_DB:g}")
        return INVERTED_DB
    return gain_db


def bench(env):
    code, fcs = lb.search_code(env)
    # code 4 is simulated once where the search picks it
    fc = {c: lb.fc_at_point(env, env.header, c, f"pt_{c}")[0] for c in sorted({code, 4})}
    for c in sorted(fcs):
        lb.figure(f"fc_trim{c}_mhz", fcs[c] / 1e6)
    # steps on the search's nominal circuit, 0.6 V and 27 C (row trim_step)
    steps = [100.0 * abs(fcs[c + 1] / fcs[c] - 1.0) for c in sorted(fcs)[:-1]]
    lb.figure("step_max_pct", max(steps))
    lb.figure("code", code)
    lb.figure("fc_mhz", fc[code] / 1e6)
    lb.figure("fc_mid_mhz", fc[4] / 1e6)
    lb.figure("gain_trim_db", gain_db_of(env, f"pt_{code}"))


if __name__ == "__main__":
    lb.main(bench)
