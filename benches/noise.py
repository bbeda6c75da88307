# ---------------------------------------------------------------------------
# noise.py  input-referred noise, 1 kHz to 1 MHz, after trim
# ---------------------------------------------------------------------------

import lpfbench as lb


def bench(env):
    code, _ = lb.trim_code(env)
    log = lb.run_at_code(env, env.header, code, "nz", lb.NOISE_LINE, "input-referred noise")
    lb.check_op(env.dir, "nz")
    lb.figure("code", code)
    # The fixture's 10 kOhm source resistors are in the circuit and add about 18 uV rms.
    lb.figure("vin_uvrms", lb.input_noise_vrms(log) * 1e6)


if __name__ == "__main__":
    lb.main(bench)
