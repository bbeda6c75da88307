# maize-baseband: lpf

`lpf` is a 1 MHz fourth-order Butterworth Gm-C low-pass filter for the channel select of
a low-IF receiver, at transistor level on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd). It
runs from 0.57 to 0.66 V over 0 to 70 C. Its transconductors are bulk-driven
pseudo-differential pairs whose bulk transconductance is held to 1/R of an on-chip rppd
string by a constant-gmb loop, and a 3-bit trim on static pins centres the cutoff per
process corner. The cutoff goes as gmb / (2 pi sqrt(C1 C2)) with gmb a kit passive's
1/R, but C is a kit passive (cap_cmim) for only about a fifth of biquad1's node
capacitance and a half to two thirds of biquad2's. The rest is the cells' own wells,
drains and sense devices and the wiring (design_nodes, doc/blocks/gm.md, section 8).

This is the second cut, with the first changes of the third (biquad2's feed-forward
capacitors against the CM ring, the bias's loop zero in rppd and MOS, a study of the
loads in doc/blocks/gm.md). The whole filter is transistors, its first biquad is drawn in
Magic and simulated from its extracted layout inside the filter, and a real-number
SystemVerilog model (model/) takes its parameters from block simulations at each corner.
The datasheet is [doc/datasheet.md](doc/datasheet.md). What is not met yet stands in
`signoff/pending`, with its reason.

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

Top cell `lpf` (cells/lpf.spice): `inp inn outp outn vcmref t2 t1 t0 vdd vss`, vcmref
from a source of at most 100 kOhm (datasheet, section 3). Leaf
cells, one file each in `cells/`: `gm` (unit bulk-driven transconductor), `cmfb` (master
transconductor and error amplifier), `bias` (constant-gmb loop, trim, start-up),
`biquad1`, `biquad2` (four gm cells and their MIM capacitors each; biquad1 with an rppd
damping resistor). Trim code 4 (t2 t1 t0 = 1 0 0) is nominal; the search on the nominal
circuit picks the code that centres the process corner (cutoff bench, codes 4 / 6 / 3 at
tt / slow / fast in the whole run below, extracted biquad1; the cutoff steps at most
7.2 / 6.3 / 7.7% between codes there, doc/blocks/bias.md, section 3).

## Results

These figures come from the whole runs `signoff run signoff/lpf.toml` and `signoff run
signoff/biquad1.toml` of this cut (`make`). In every lpf row biquad1 is simulated from
its extracted layout (devices and wiring capacitance); gm, cmfb, bias and biquad2 are on
their schematics. signoff's status reads "on the schematic" for a run in which any cell
is a schematic, so each lpf figure below is from the extracted biquad1 inside the
schematic filter; the biquad1 rows are from the extracted block alone (bias, cmfb and
biquad2 of its bench on their schematics). The rows model_match, model_dr and
model_cutoff are from the model (model/), whose parameters the model bench fits in the
same run to that filter at each corner; model_match compares its cutoff with the
transistors'. `make results` generates the tables into doc/results/ with every value. Both runs'
verdicts are SIGNOFF OPEN: every failure is on the pending list, signoff/pending, which
gives the reason for each and the attempts made.

The rows of signoff/lpf.toml are given in the following table.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff (-3 dB) after trim, every corner, over supply and temperature | at least 0.9, at most 1.1 | 0.9187 | MHz | fast temp=70 vdd=0.57 | 0.9187 | 1.0604 | met on the schematic |
| DC gain | at least -1.5, at most 1.5 | -2.7789 | dB | slow | -2.7789 | -0.70754 | missed on the schematic |
| THD, 0.4 Vpp differential at 330 kHz | at most 1 | 0.95512 | % | fast | 0.38335 | 0.95512 | met on the schematic |
| Input-referred noise, 1 kHz to 1 MHz (.noise estimate) | at most 1000 | 892.32 | uV | tt | 892.32 | 892.32 | met on the schematic |
| Share of 40 mismatch samples at slow, 0.57 V, 0 and 70 C with output common mode within 50 mV of reference and cutoff within 5% of the nominal circuit (38 of 40) | at least 0.95 | 0.975 |  | slow temp=70 vdd=0.57, mean of 40 samples | 0.975 | 1 | met on the schematic |
| Phase margin of the master common-mode feedback loop | at least 50 | 59.632 | deg | fast | 59.632 | 90.725 | met on the schematic |
| Bias settled within 2% of its final current, from the start of a 10 us supply ramp | at most 20 | 18.416 | us | slow | 16.01 | 18.416 | met on the schematic |
| Power at 0.6 V, 27 C, typical, idle, from a transient | at most 80 | 65.088 | uW | tt | 65.088 | 65.088 | met on the schematic |
| The model's cutoff against the transistors' cutoff at the same corner | at most 3 | 0.19708 | % | slow | 0.012459 | 0.19708 | met on the schematic |
| Whole circuit from power-up: output at 100 kHz over output at 5 MHz, equal input tones, typical | at least 40 | 53.674 | dB | tt | 53.674 | 53.674 | met on the schematic |
| Whole circuit from power-up: output at 100 kHz over output at 5 MHz, equal input tones, every corner | at least 40 | 50.958 | dB | fast | 50.958 | 54.6 | met on the schematic |
| Phase margin of the constant-gm bias loop | at least 50 | 57.243 | deg | fast | 57.243 | 68.194 | met on the schematic |
| Dynamic range at 1% THD, on the model | at least 48 | 46.558 | dB | fast | 46.558 | 49.361 | missed on the schematic (stretch) |
| Cutoff within 6% after trim over all corners | at least 0.94, at most 1.06 | 0.9187 | MHz | fast temp=70 vdd=0.57 | 0.9187 | 1.0604 | missed on the schematic (stretch) |
| Cutoff at the mid trim code (code 4), reported | no limit | 1.0174 | MHz | tt temp=0 vdd=0.57 | 0.83377 | 1.1373 | measured on the schematic (stretch) |
| THD as row thd, at fast process, 70 C, 0.57 V | at most 1 | 1.8324 | % | fast vdd=0.57 | 1.8324 | 1.8324 | missed on the schematic |
| THD as row thd, at typical process, 70 C, 0.57 V | at most 1 | 1.3773 | % | tt temp=70 vdd=0.57 | 1.3773 | 1.3773 | missed on the schematic |
| THD as row thd, at slow process, 70 C, 0.57 V | at most 1 | 1.557 | % | slow temp=70 vdd=0.57 | 1.557 | 1.557 | missed on the schematic |
| THD as row thd, at fast process, 70 C, 0.6 V | at most 1 | 1.4429 | % | fast vdd=0.6 | 1.4429 | 1.4429 | missed on the schematic |
| Start-up as row startup, at fast process, 70 C, 0.57 V | at most 20 | 18.722 | us | fast vdd=0.57 | 18.722 | 18.722 | met on the schematic |
| Start-up as row startup, at slow process, 27 C, 0.57 V | at most 20 | 18.296 | us | slow temp=27 vdd=0.57 | 18.296 | 18.296 | met on the schematic |
| Start-up as row startup, at slow process, 70 C, 0.6 V | at most 20 | 17.441 | us | slow temp=70 vdd=0.6 | 17.441 | 17.441 | met on the schematic |
| Start-up as row startup, at slow process, 0 C, 0.66 V | at most 20 | 18.43 | us | slow temp=0 vdd=0.66 | 18.43 | 18.43 | met on the schematic |
| Start-up as row startup, at slow process, 70 C, 0.57 V | at most 20 | 19.436 | us | slow temp=70 vdd=0.57 | 19.436 | 19.436 | met on the schematic |
| Start-up as row startup after 50 us on, a 1 us fall and 20 us at 0 V, from the start of the second 10 us ramp, at the slow corner | at most 20 | 24.071 | us | slow | 24.071 | 24.071 | missed on the schematic |
| Phase margin as row cmfb_pm, at fast process, 70 C, 0.57 V | at least 50 | 62.392 | deg | fast vdd=0.57 | 62.392 | 62.392 | met on the schematic |
| Phase margin as row cmfb_pm, at fast process, 27 C, 0.66 V | at least 50 | 62.166 | deg | fast temp=27 | 62.166 | 62.166 | met on the schematic |
| Phase margin as row cmfb_pm, at slow process, 0 C, 0.66 V | at least 50 | 66.92 | deg | slow vdd=0.66 | 66.92 | 66.92 | met on the schematic |
| Phase margin as row bias_pm, at fast process, 70 C, 0.57 V | at least 50 | 58.544 | deg | fast vdd=0.57 | 58.544 | 58.544 | met on the schematic |
| The bias cell's gmb under mismatch, sigma over mean of 40 samples at slow, 0.57 V | at most 0.015 | 0.01407 |  | slow, sigma/mean of 40 samples | 0.01407 | 0.01407 | met on the schematic |
| Largest step of the cutoff between adjacent trim codes, nominal circuit at 0.6 V, 27 C | at most 8 | 7.7016 | % | fast | 6.2994 | 7.7016 | met on the schematic |
| The model's cutoff after trim, at each corner's own supply and temperature | at least 0.9, at most 1.1 | 0.92593 | MHz | fast | 0.92593 | 0.99207 | met on the schematic |
| DC gain at the trimmed code, every corner, over supply and temperature | at least -1.5, at most 1.5 | -3.6211 | dB | slow temp=0 vdd=0.57 | -3.6211 | -0.58565 | missed on the schematic |
| Each output within 5 mV of its final value after power-up, from the start of the 10 us supply ramp | at most 30 | 17.776 | us | slow | 14.75 | 17.776 | met on the schematic |

lv_yield passes 40 of 40 samples at slow 0 C and 39 of 40 at 70 C, where sample 21
reads +6.39%. One of its runs stopped on a time step and passed when repeated with finer steps
(doc/failures.md).
The last nineteen rows are the project's own: four hold the crossing of fast process
and 70 C with the 0.57 V supply, three the THD at 70 C on tt and slow at 0.57 V and on
fast at 0.6 V, four the start-up at slow process over supply and temperature, two the
master CMFB's phase margin at fast 27 C and at slow 0.66 V, one the
start-up after a short power cycle, one the bias cell's share of the cutoff's mismatch, one the cutoff's largest
trim step, one the model's own cutoff after trim, one the DC gain at the trimmed code
and one the outputs' settling after power-up. The planted
circuit faults (the error amplifier's inputs swapped, and the bias's replicas at the
input devices' full width, which the model must follow) are caught by rows cmfb_pm and
model_cutoff.

The row of signoff/biquad1.toml is given in the following table; its DRC, LVS and
extraction pass, and its planted layout fault is caught by LVS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pole frequency of biquad1 after trim, extracted layout | at least 0.9, at most 1.1 | 1.1155 | MHz | slow | 0.93486 | 1.1155 | missed |

More crossings of the ranges are run by `make crossings` (doc/crossings.md).

## Commands

Two commands do all set-up:

    make          the main job: `signoff run` on every configuration in signoff/, then
                  the results table (doc/results/)
    make test     the tests: the measurement code's and the model's tests (pytest),
                  `signoff run` whole on every configuration in signoff/, then the pending
                  list

Python packages are pinned in `requirements.txt`; `.ci/run` installs them in a venv
(and the apt packages it needs) and runs `make test`. While designing:
`signoff sim signoff/lpf.toml BENCH --corner tt` runs one bench at one corner, and
`make design` runs the design benches (no rows) at every corner. After `make` and
`make design`, `make plots` draws the datasheet's plots into doc/plots/ and `make records`
runs the model's long records (THD against amplitude and frequency, a long spectrum) at
each corner into doc/model_records.md.

## Tools the project needs

ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic (the layout script), KLayout's
Python module for `$PYTHON_EXE` (the rppd marker layer and the layout plot), Icarus Verilog
(`iverilog -g2012` and `vvp`, the model), Python 3 with the packages of `requirements.txt`
(matplotlib for the plots only), and `signoff`, the sign-off command installed on the
machine. The project's sign-off is `signoff run` on each configuration in signoff/:
signoff/lpf.toml runs the benches at the typical, slow and fast corners, with a
fixed-seed mismatch run where the specification asks for one, and holds each figure to
the locked limits (signoff/lpf.limits.toml, an exact copy of the specification's lock);
signoff/biquad1.toml checks the drawn biquad1 (DRC, LVS, extraction, its pole row and
its planted layout fault). The last line of each run is its verdict; only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Exceptions:

- The specification asks for the latch-up rule LU.b (N+ outside a well within 20 um of a
  substrate tie) and the wide-metal spacing rules to be measured by a script of the
  project's own. No such script is written: both rules are in the kit's KLayout decks
  that `signoff` runs on every drawn block (its drc check runs the main and the maximal
  deck, LU.b included), and the project writes no check that `signoff` makes. The
  layout script is drawn to meet them (every NMOS in its own substrate ring).

## Layout of the repository

- `cells/`: the circuits, hand-written SPICE, one block a file, each size's reason beside
  its device.
- `layout/`: biquad1's Magic script (`biquad1.tcl`, `make layout`), the rppd marker
  step (`extblock.py`), the plot (`plot.py`, `make plots`) and a reader of the wiring
  capacitance (`wiring.py`); GDS and extraction stay in build/.
- `benches/`: plain ngspice decks (ac, tran, startup, startup_cycle, bias) and command
  benches (cutoff, thd, noise, yield, cmfb, bq1, model: these run the trim search, DR8;
  cmfb opens the master's loop inside the whole filter), with the shared
  fixture `benches/fixture.inc` and driver `benches/lpfbench.py` (the points of one run
  share each trim search and nominal deck that they would run alike, in
  `build/signoff/NAME/spec/shared_runs/`); `benches/design/`:
  design benches that no row names; `benches/crossings.toml`: the crossings of
  `make crossings` (not CI).
- `model/`: the real-number SystemVerilog model (`gm.sv`, `biquad.sv`, `lpf.sv`) and its
  bench (`lpf_tb.sv`), which the command bench `benches/model.py` compiles and runs with
  the parameters that it fits at each corner; `benches/records.py` runs its long records.
- `plots/`: the datasheet's plots (`datasheet.py`, `make plots`).
- `meas/`: measurement code (raw files, cutoff, signed gain, THD, tones), product code
  with its tests in `tests/` (cases in `tests/cases/`); see doc/meas.md.
- `signoff/`: the configurations (`lpf.toml`, `biquad1.toml`), their locked limits and
  the pending list.
- `doc/`: the datasheet (doc/datasheet.md), the design review table (doc/design_review.rst), design failures
  (doc/failures.md), block notes (doc/blocks/), the crossings (doc/crossings.md), the
  results of the whole run (doc/results/) and the layout plot (doc/plots/).

## Reference

The closest published design: M. H. Vasantha and T. Laxminidhi, "0.5 V, Low Power, 1 MHz
Low Pass Filter in 0.18 um CMOS Process", International Symposium on Electronic System
Design, 2012. It holds the bias current with an off-chip resistor; this design holds the
bulk transconductance itself to an on-chip resistor.
