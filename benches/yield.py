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


def sample_cutoff(f, h):
    """The sample's cutoff, or None for a response whose passband moves by 0.5 dB or more
    below twice the lowest frequency: such a sample has no cutoff within 5% of the nominal
    circuit's and fails. Any other measurement error voids the run."""
    try:
        return lb.mac.cutoff_hz(f, h)
    except lb.mac.PassbandNotFlat as err:
        print(f"failed sample: {err}")
        return None
    except lb.MeasError as err:
        raise lb.BenchError(str(err)) from err


def bench(env):
    code, _ = lb.trim_code(env)
    fc_nom, _ = lb.fc_at_point(env, lb.plain_header(env.header), code, "nominal")
    fc_smp, end = lb.fc_at_point(env, env.header, code, "sample", measure=sample_cutoff)
    vocm = lb.cm_errors_mv(end)["out"]
    lb.figure("code", code)
    lb.figure("vocm_err_mv", vocm)
    if fc_smp is None:
        lb.figure("ok", 0)
        return
    dev = 100.0 * (fc_smp / fc_nom - 1.0)
    ok = abs(dev) <= FC_DEV_MAX_PCT and abs(vocm) <= VOCM_MAX_MV
    lb.figure("ok", 1 if ok else 0)
    lb.figure("fc_dev_pct", dev)


if __name__ == "__main__":
    lb.main(bench)
