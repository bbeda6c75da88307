"""Bench noise (command): input-referred noise over 1 kHz - 1 MHz, trimmed (.noise).

ngspice's own input-referred total (inoise_total) of the differential output against the
differential source, with the operating point checked against a power-up transient. The
10 kOhm source resistors are in the circuit and add about 18 uV rms (they are the bench's
driver). This is a .noise estimate. Prints code and vin_uvrms.
"""
import re

import lpfbench as lb


def bench(env):
    code, _ = lb.trim_code(env)
    analysis = "noise v(outp,outn) vsig dec 20 1k 1Meg\nprint inoise_total onoise_total"
    log = lb.run_at_code(env, env.header, code, "nz", analysis, "input-referred noise")
    lb.check_op(env.dir, "nz")
    m = re.findall(r"^inoise_total\s*=\s*([-+\d.eE]+)", log, re.M)
    if len(m) != 1:
        raise lb.BenchError(f"inoise_total printed {len(m)} times in the noise log")
    lb.figure("code", code)
    lb.figure("vin_uvrms", float(m[0]) * 1e6)


if __name__ == "__main__":
    lb.main(bench)
