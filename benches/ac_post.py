# ---------------------------------------------------------------------------
# ac_post.py  signed DC gain of bench ac
# ---------------------------------------------------------------------------

import lpfbench as lb

# An inverted filter prints this gain, so that row dc_gain fails with a number (DR7).
INVERTED_DB = -100.0


def post(folder):
    # operating point against the power-up (DR10)
    lb.check_op(folder, "ac")
    r = lb.read_raw(folder / "ac_ac.raw")
    f, h = lb.mac.response(r, "outp", "outn", "inp", "inn")
    try:
        gain_db, sign = lb.mac.dc_gain(f, h)
    except lb.MeasError as err:
        raise lb.BenchError(str(err)) from err
    lb.figure("gain_sign", sign)
    if sign < 0:
        print(f"inverted: the signed DC gain is -{10 ** (gain_db / 20):.4f}; "
              f"gain_db is printed as {INVERTED_DB:g}")
        lb.figure("gain_db", INVERTED_DB)
    else:
        lb.figure("gain_db", gain_db)


if __name__ == "__main__":
    lb.main(post, post=True)
