"""Bench noise (command): input-referred noise over 1 kHz - 1 MHz, trimmed (.noise).

ngspice's own input-referred total (inoise_total) of the differential output against the
differential source, with the operating point checked against a power-up transient. The
10 kOhm source resistors are in the circuit and add about 18 uV rms (they are the bench's
driver). This is a .noise estimate. Prints code and vin_uvrms.
"""
import lpfbench as lb


def bench(env):
    code, _ = lb.trim_code(env)
    log = lb.run_at_code(env, env.header, code, "nz", lb.NOISE_LINE, "input-referred noise")
    lb.check_op(env.dir, "nz")
    lb.figure("code", code)
    lb.figure("vin_uvrms", lb.input_noise_vrms(log) * 1e6)


if __name__ == "__main__":
    lb.main(bench)
