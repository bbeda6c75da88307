"""Bench yield (command): one mismatch sample against the nominal circuit.

The trim code comes from the nominal circuit at 0.6 V, 27 C (DR8) and is applied both to the
nominal circuit and to the sample at the run's point. ok = 1 when the sample's output common
mode (end of a power-up transient) is within 50 mV of vcmref and its cutoff within 5% of the
nominal circuit's. Prints code, ok, fc_dev_pct, vocm_err_mv. A run without mismatch reads
fc_dev_pct = 0.
"""
import lpfbench as lb

FC_DEV_MAX_PCT = 5.0
VOCM_MAX_MV = 50.0


def bench(env):
    code, _ = lb.search_code(env)
    fc_nom, _ = lb.fc_at_point(env, lb.plain_header(env.header), code, "nominal")
    fc_smp, end = lb.fc_at_point(env, env.header, code, "sample")
    dev = 100.0 * (fc_smp / fc_nom - 1.0)
    vocm = lb.cm_errors_mv(end)["out"]
    ok = abs(dev) <= FC_DEV_MAX_PCT and abs(vocm) <= VOCM_MAX_MV
    lb.figure("code", code)
    lb.figure("ok", 1 if ok else 0)
    lb.figure("fc_dev_pct", dev)
    lb.figure("vocm_err_mv", vocm)


if __name__ == "__main__":
    lb.main(bench)
