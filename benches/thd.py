# ---------------------------------------------------------------------------
# thd.py  THD at 330 kHz, 0.4 Vpp differential, after trim
# ---------------------------------------------------------------------------

import lpfbench as lb
from meas import thd as mthd

F0 = 330e3
AMP_PK = 0.2          # 0.4 Vpp differential
T_TONE = 20e-6        # tone starts after power-up
T_MEAS = 40e-6        # 6.6 periods after the tone starts: the filter has settled
PERIODS = 10


def bench(env):
    code, _ = lb.trim_code(env)
    t_stop = T_MEAS + PERIODS / F0 + 1e-6
    body = lb.SUPPLIES + """\
vsig sig 0 dc 0 sin(0 %(amp)g %(f0)g %(ton)g)
.control
set num_threads=1
alterparam code=%(code)d
reset
%(ramp)stran 5n %(stop)g 0 5n uic
write thd.raw v(outp) v(outn)
.endc
""" % {"amp": AMP_PK, "f0": F0, "ton": T_TONE, "code": code, "stop": t_stop,
       "ramp": lb.RAMP_LINES}
    deck = env.dir / "thd.sp"
    deck.write_text(lb.deck_text("THD at 330 kHz", env.header, env.netlist, body))
    lb.run_ngspice(deck)
    r = lb.read_raw(env.dir / "thd.raw")
    y = (r.v("outp") - r.v("outn")).real
    try:
        thd = mthd.thd_pct(r.x.real, y, F0, T_MEAS, PERIODS)
    except lb.MeasError as err:
        raise lb.BenchError(str(err)) from err
    lb.figure("code", code)
    lb.figure("thd_pct", thd)


if __name__ == "__main__":
    lb.main(bench)
