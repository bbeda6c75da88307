"""Bench cutoff (command): the -3 dB cutoff after trim, and at the mid code.

Prints code (the trim code found on the nominal circuit at 0.6 V, 27 C of the run's
process), fc_mhz (cutoff at that code, at the run's point), fc_mid_mhz (cutoff at code 4 at
the run's point). Both operating points are checked against a power-up transient.
Also prints the search's cutoff at each of the eight codes (fc_trim<k>_mhz, nominal circuit,
0.6 V, 27 C), the trim's reach and steps (DR3); no row holds these.
"""
import lpfbench as lb


def bench(env):
    code, fcs = lb.search_code(env)
    body = lb.SUPPLIES + """\
vsig sig 0 dc 0 ac 1
.control
set num_threads=1
foreach c %(code)d 4
  alterparam code=$c
  reset
%(op)s
  ac dec 40 20k 20Meg
  set fname = pt_{$c}_ac.raw
  write $fname v(outp) v(outn) v(inp) v(inn)
%(pu)s
end
.endc
""" % {"code": code,
       "op": lb.op_lines("pt_{$c}"), "pu": lb.powerup_lines("pt_{$c}")}
    deck = env.dir / "point.sp"
    deck.write_text(lb.deck_text("cutoff at the run's point", env.header, env.netlist, body))
    lb.run_ngspice(deck)
    fc = {}
    for c in (code, 4):
        lb.check_op(env.dir, f"pt_{c}")
        r = lb.read_raw(env.dir / f"pt_{c}_ac.raw")
        f, h = lb.mac.response(r, "outp", "outn", "inp", "inn")
        fc[c] = lb.fc_of(f, h)
    for c in sorted(fcs):
        lb.figure(f"fc_trim{c}_mhz", fcs[c] / 1e6)
    lb.figure("code", code)
    lb.figure("fc_mhz", fc[code] / 1e6)
    lb.figure("fc_mid_mhz", fc[4] / 1e6)


if __name__ == "__main__":
    lb.main(bench)
