# ---------------------------------------------------------------------------
# load.py  cutoff against the output load a side
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import lpfbench as lb  # noqa: E402

LOADS_PF = (0.1, 0.25, 0.5, 1.0)


def name_of(load_pf):
    return f"{load_pf:.2f}".replace(".", "p")


def fc_at_load(env, code, load_pf):
    tag = f"ld_{name_of(load_pf)}"
    setup = f"alterparam cload={load_pf * 1e-12:g}\nreset\n{lb.op_lines(tag)}"
    return lb.fc_at_point(env, env.header, code, tag, setup=setup)[0]


def bench(env):
    code, _ = lb.trim_code(env)
    fcs = {load_pf: fc_at_load(env, code, load_pf) for load_pf in LOADS_PF}
    lb.figure("code", code)
    for load_pf, fc in fcs.items():
        lb.figure(f"fc_load_{name_of(load_pf)}_mhz", fc / 1e6)


if __name__ == "__main__":
    lb.main(bench)
