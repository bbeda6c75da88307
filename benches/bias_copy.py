#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bias_copy.py  bench copies of the run's own bias cell
# ---------------------------------------------------------------------------

import sys


def fail(msg):
    sys.stderr.write("bias_copy: " + msg + "\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("cut", "nostart"):
        fail("usage: bias_copy.py cut|nostart BODY OUT")
    mode, body, out = sys.argv[1:]

    # The copy is made from the run's own netlist, in the run's folder, so that a bench
    # never simulates a drifted hand copy.
    run = open("run.sp").read().splitlines()
    cells = open("cells.spice").read().splitlines()
    try:
        inc = next(i for i, l in enumerate(run) if l.strip().lower().startswith(".include cells.spice"))
    except StopIteration:
        fail("run.sp has no '.include cells.spice'")
    header = run[:inc]

    try:
        start = next(i for i, l in enumerate(cells) if l.split()[:2] == [".subckt", "bias"])
    except StopIteration:
        fail("cells.spice has no subckt bias")
    end = next(i for i in range(start, len(cells)) if cells[i].strip().lower().startswith(".ends"))
    sub = cells[start:end + 1]

    # cut: the devices other than the start-up branch that drive vbp on their drain, source
    # or bulk (the follower and its sink) drive a new port vbpd, so that the bench can probe
    # the loop between vbpd and vbp (every gate). nostart drops the start-up branch. That
    # branch is found by its names (xsu*), because comments do not reach the run's
    # cells.spice.
    copy = []
    changed = 0
    for l in sub:
        w = l.split()
        start_up = bool(w) and w[0].lower().startswith("xsu")
        if w and w[0] == ".subckt":
            if mode == "cut":
                l = " ".join([".subckt", "bias_cut"] + w[2:] + ["vbpd"])
            else:
                l = " ".join([".subckt", "bias_nostart"] + w[2:])
        elif mode == "nostart" and start_up:
            changed += 1
            continue
        elif mode == "cut" and not start_up and w and w[0][0] in "xXmM" and len(w) > 4 and "vbp" in (w[1], w[3], w[4]):
            for k in (1, 3, 4):
                if w[k] == "vbp":
                    w[k] = "vbpd"
            l = " ".join(w)
            changed += 1
        copy.append(l)
    if changed == 0:
        fail("the change touched nothing (mode %s)" % mode)

    # header, cells, the copy, then the body
    with open(out, "w") as f:
        f.write("\n".join(header) + "\n")
        f.write(".include cells.spice\n")
        f.write("* bench copy of bias (%s), made by benches/bias_copy.py from cells.spice\n" % mode)
        f.write("\n".join(copy) + "\n")
        f.write(open(body).read())
    sys.stdout.write("bias_copy: %s, %d line(s) changed\n" % (mode, changed))


main()
