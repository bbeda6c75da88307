# ---------------------------------------------------------------------------
# cutoff.py  -3 dB cutoff after trim and at code 4
# ---------------------------------------------------------------------------

import lpfbench as lb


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


if __name__ == "__main__":
    lb.main(bench)
