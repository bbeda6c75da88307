#!/usr/bin/env python3
"""Make a bench copy of the bias cell from the netlist that a signoff run simulates.

Used from the .control block of benches/bias.sp and benches/design/bias.sp (run in the
run's own folder, which holds run.sp and cells.spice). The copy is the product's own
netlist with one change, so that a bench never simulates a drifted hand copy:

  cut      subckt bias_cut, ports + vbpd: every device that drives vbp (vbp on its drain,
           source or bulk: the follower and its sink), except the start-up branch,
           drives vbpd instead, so that the bench can put an AC probe between the
           loop's output (vbpd) and its input (vbp, every gate).
  nostart  subckt bias_nostart: the start-up branch (the devices named xsu*, the cell's
           convention; comments don't reach the run's cells.spice) is dropped.

  bias_copy.py MODE BODY OUT
writes OUT: the run's header (models, options, temperature, vdd: the lines of run.sp up
to its '.include cells.spice'), the cells with the copy added, then the file BODY.
Exits non-zero if the cell can't be found or the change touches nothing.
"""
import sys


def fail(msg):
    sys.stderr.write("bias_copy: " + msg + "\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("cut", "nostart"):
        fail("usage: bias_copy.py cut|nostart BODY OUT")
    mode, body, out = sys.argv[1:]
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

    with open(out, "w") as f:
        f.write("\n".join(header) + "\n")
        f.write(".include cells.spice\n")
        f.write("* bench copy of bias (%s), made by benches/bias_copy.py from cells.spice\n" % mode)
        f.write("\n".join(copy) + "\n")
        f.write(open(body).read())
    sys.stdout.write("bias_copy: %s, %d line(s) changed\n" % (mode, changed))


main()
