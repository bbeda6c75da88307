"""Bench cutoff (command): the -3 dB cutoff after trim, and at the mid code.

Prints code (the trim code found on the nominal circuit at 0.6 V, 27 C of the run's
process), fc_mhz (cutoff at that code, at the run's point), fc_mid_mhz (cutoff at code 4 at
the run's point). Both operating points are checked against a power-up transient.
Also prints the search's cutoff at each of the eight codes (fc_trim<k>_mhz, nominal circuit,
0.6 V, 27 C) and the largest step between adjacent codes (step_max_pct, row trim_step).
"""
import lpfbench as lb


def bench(env):
    code, fcs = lb.search_code(env)
    # code 4 is simulated once where the search picks it
    fc = {c: lb.fc_at_point(env, env.header, c, f"pt_{c}")[0] for c in sorted({code, 4})}
    for c in sorted(fcs):
        lb.figure(f"fc_trim{c}_mhz", fcs[c] / 1e6)
    steps = [100.0 * abs(fcs[c + 1] / fcs[c] - 1.0) for c in sorted(fcs)[:-1]]
    lb.figure("step_max_pct", max(steps))
    lb.figure("code", code)
    lb.figure("fc_mhz", fc[code] / 1e6)
    lb.figure("fc_mid_mhz", fc[4] / 1e6)


if __name__ == "__main__":
    lb.main(bench)
