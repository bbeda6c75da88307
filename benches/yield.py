# ---------------------------------------------------------------------------
# yield.py  one mismatch sample against the nominal circuit
# ---------------------------------------------------------------------------

import lpfbench as lb

FC_DEV_MAX_PCT = 5.0
VOCM_MAX_MV = 50.0


def sample_cutoff(f, h):
    """The sample's cutoff, or None for a passband that is not flat, which fails the
    sample. Any other measurement error raises BenchError."""
    try:
        return lb.mac.cutoff_hz(f, h)
    except lb.mac.PassbandNotFlat as err:
        print(f"failed sample: {err}")
        return None
    except lb.MeasError as err:
        raise lb.BenchError(str(err)) from err


def bench(env):
    # one code from the nominal circuit, for both circuits (DR8)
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
