"""Bench noise (command): input-referred noise over 1 kHz - 1 MHz, trimmed (.noise).

ngspice's own input-referred total (inoise_total) of the differential output against the
differential source, with the operating point checked against a power-up transient. The
10 kOhm source resistors are in the circuit and add about 18 uV rms (they are the bench's
driver). This is a .noise estimate. Prints code and vin_uvrms.
"""
import re

import lpfbench as lb


def bench(env):
    code, _ = lb.search_code(env)
    body = lb.at_code_body(code, "nz", "noise v(outp,outn) vsig dec 20 1k 1Meg\n"
                                       "print inoise_total onoise_total")
    deck = env.dir / "noise.sp"
    deck.write_text(lb.deck_text("input-referred noise", env.header, env.netlist, body))
    log = lb.run_ngspice(deck)
    lb.check_op(env.dir, "nz")
    m = re.findall(r"^inoise_total\s*=\s*([-+\d.eE]+)", log, re.M)
    if len(m) != 1:
        raise lb.BenchError(f"inoise_total printed {len(m)} times in the noise log")
    lb.figure("code", code)
    lb.figure("vin_uvrms", float(m[0]) * 1e6)


if __name__ == "__main__":
    lb.main(bench)
