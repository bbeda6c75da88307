# maize-baseband: lpf

`lpf` is a 1 MHz fourth-order Butterworth Gm-C low-pass filter for the channel select of
a low-IF receiver, at transistor level on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It
runs from 0.57 to 0.66 V over 0 to 70 C. Its transconductors are bulk-driven
pseudo-differential pairs whose bulk transconductance is held to 1/R of an on-chip rppd
string by a constant-gmb loop, so the cutoff follows 1/(R C) of two kit passives, and a
3-bit trim on static pins centres it per process corner.

This is a first cut: the whole filter is transistors and does its job at the typical
corner; corners, mismatch, the layout of the first biquad and the model come next. What
is not met yet stands in `signoff/pending`, with its reason.

```
 vcmref (from outside) ----------------+----------------------+
                                       |                      |
 t2 t1 t0 --> [bias] --vbp------+------+--------+             |
              constant-gmb      |      |        |             |
              loop + start-up   |   [cmfb]      |             |
                           vcmc +<- master gm + |             |
                                |   error amp   |             |
                                v               v             v
 inp,inn --> [biquad1: Q 0.541] --> [biquad2: Q 1.307] --> outp,outn
              4 x gm, C1a C2a          4 x gm, C1b C2b
```

Top cell `lpf` (cells/lpf.spice): `inp inn outp outn vcmref t2 t1 t0 vdd vss`. Leaf
cells, one file each in `cells/`: `gm` (unit bulk-driven transconductor), `cmfb` (master
transconductor and error amplifier), `bias` (constant-gmb loop, trim, start-up),
`biquad1`, `biquad2` (four gm cells and their MIM capacitors each). Trim code 4
(t2 t1 t0 = 1 0 0) is nominal; each code step moves the cutoff by 5.6-7.8% at tt (docs/review.md, DR3).

## Results

RESULTS_TABLE

## Commands

Two commands do all set-up:

    make          the main job: `signoff run` on every configuration in signoff/, then
                  the results table (docs/results/)
    make test     the tests: the measurement code's tests (pytest), `signoff run` whole on
                  every configuration in signoff/, then the pending list

Python packages are pinned in `requirements.txt`; `.ci/run` installs them in a venv
(and the apt packages it needs) and runs `make test`. While designing:
`signoff sim signoff/lpf.toml BENCH --corner tt` runs one bench at one corner, and
`make design` runs the design benches (no rows) at every corner.

## Tools the project needs

ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command installed on the machine. The
project's sign-off is `signoff run signoff/lpf.toml`: it runs the benches at the typical,
slow and fast corners, with a fixed-seed mismatch run where the specification asks for
one, and holds each figure to the locked limits (signoff/lpf.limits.toml, an exact copy
of the specification's lock). Its last line is the verdict; only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

- `cells/`: the circuits, hand-written SPICE, one block a file, each size's reason beside
  its device.
- `benches/`: plain ngspice decks (ac, tran, startup, cmfb, bias) and command benches
  (cutoff, thd, noise, yield: these run the trim search, DR8), with the shared fixture
  `benches/fixture.inc` and driver `benches/lpfbench.py`; `benches/design/`: design
  benches that no row names.
- `meas/`: measurement code (raw files, cutoff, signed gain, THD, tones), product code
  with its tests in `tests/` (cases in `tests/cases/`); see docs/meas.md.
- `signoff/`: the configuration (`lpf.toml`), the locked limits and the pending list.
- `docs/`: the review table (docs/review.md), design failures (docs/failures.md), block
  notes (docs/blocks/).

## Reference

The closest published design: M. H. Vasantha and T. Laxminidhi, "0.5 V, Low Power, 1 MHz
Low Pass Filter in 0.18 um CMOS Process", International Symposium on Electronic System
Design, 2012. It holds the bias current with an off-chip resistor; this design holds the
bulk transconductance itself to an on-chip resistor.
