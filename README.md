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
(t2 t1 t0 = 1 0 0) is nominal; each code step moves the cutoff by 5.6-7.8% at tt (schematic, the whole signoff run
of the results below; docs/review.md, DR3).

## Results

These figures come from the whole `signoff run signoff/lpf.toml` of this cut (`make`),
on the schematic. No layout is drawn yet, so no figure here is from an extracted netlist.
None is from the model either, because the model is not built yet. `make results`
generates the table into docs/results/lpf.table.md and writes every value to
docs/results/lpf.values.csv. That run's verdict is SIGNOFF OPEN: every failure is on the
pending list, signoff/pending, which gives the reason for each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff (-3 dB) after trim, every corner, over supply and temperature | at least 0.9, at most 1.1 |  | MHz |  |  |  | not measured |
| DC gain | at least -1.5, at most 1.5 |  | dB |  |  |  | not measured |
| THD, 0.4 Vpp differential at 330 kHz | at most 1 | 1.2462 | % | tt | 0.25591 | 1.2462 | missed on the schematic |
| Input-referred noise, 1 kHz to 1 MHz (.noise estimate) | at most 1000 | 733.11 | uV | tt | 733.11 | 733.11 | met on the schematic |
| Share of 40 mismatch samples at slow, 0.57 V, 0 and 70 C with output common mode within 50 mV of reference and cutoff within 5% of the nominal circuit (38 of 40) | at least 0.95 |  |  |  |  |  | not measured |
| Phase margin of the master common-mode feedback loop | at least 50 | 79.574 | deg | fast | 79.574 | 99.331 | met on the schematic |
| Bias settled within 2% of its final current, from the start of a 10 us supply ramp | at most 20 | 41.43 | us | slow | 16.13 | 41.43 | missed on the schematic |
| Power at 0.6 V, 27 C, typical, idle, from a transient | at most 80 | 43.293 | uW | tt | 43.293 | 43.293 | met on the schematic |
| The model's cutoff against the transistors' cutoff at the same corner | at most 3 |  | % |  |  |  | not measured |
| Whole circuit from power-up: output at 100 kHz over output at 5 MHz, equal input tones, typical | at least 40 | 55.487 | dB | tt | 55.487 | 55.487 | met on the schematic |
| Whole circuit from power-up: output at 100 kHz over output at 5 MHz, equal input tones, every corner | at least 40 | 0 | dB | slow | 0 | 55.487 | missed on the schematic |
| Phase margin of the constant-gm bias loop | at least 50 | 82.478 | deg | slow | 82.478 | 91.563 | met on the schematic |
| Dynamic range at 1% THD, on the model | at least 48 |  | dB |  |  |  | not measured (stretch) |
| Cutoff within 6% after trim over all corners | at least 0.94, at most 1.06 |  | MHz |  |  |  | not measured (stretch) |
| Cutoff at the mid trim code (code 4), reported | no limit |  | MHz |  |  |  | not measured (stretch) |
| THD as row thd, at fast process, 70 C, 0.57 V | at most 1 | 1.0234 | % | fast vdd=0.57 | 1.0234 | 1.0234 | missed on the schematic |
| Start-up as row startup, at fast process, 70 C, 0.57 V | at most 20 | 19.644 | us | fast vdd=0.57 | 19.644 | 19.644 | met on the schematic |
| Phase margin as row cmfb_pm, at fast process, 70 C, 0.57 V | at least 50 | 80.856 | deg | fast vdd=0.57 | 80.856 | 80.856 | met on the schematic |
| Phase margin as row bias_pm, at fast process, 70 C, 0.57 V | at least 50 | 92.322 | deg | fast vdd=0.57 | 92.322 | 92.322 | met on the schematic |
| The bias cell's gmb under mismatch, sigma over mean of 40 samples at slow, 0.57 V | at most 0.02 | 0.036585 |  | slow, sigma/mean of 40 samples | 0.036585 | 0.036585 | missed on the schematic |

In the rows marked "not measured", some runs were void, and a void run fails its row.
The runs that did give values, from the same whole run:

- Cutoff after trim: 0.946-0.994 MHz at tt (code 4) and 0.969-1.017 MHz at fast (code 2)
  over the nine supply and temperature points. Slow uses code 7, the last code, and reads
  0.760-1.032 MHz at seven points. At 0 C with 0.57 and 0.6 V it gives no value, because
  the operating point does not agree with the 200 us power-up.
- DC gain: -1.38 dB at tt and -1.37 dB at fast. Slow gives no value, for the same reason.
- lv_yield: at slow, 70 C all 40 samples pass. At slow, 0 C no sample gives a value.

The last five rows are the project's own. Four hold the crossing of fast process and 70 C
with the 0.57 V supply. One holds the bias cell's share of the cutoff's mismatch.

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
