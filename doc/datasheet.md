# lpf: 1 MHz fourth-order Butterworth Gm-C low-pass filter, 0.6 V, IHP SG13G2

## 1 Description

lpf is a fourth-order Butterworth low-pass filter with a 1 MHz cutoff for the channel
select of a low-IF receiver. It runs from a 0.57-0.66 V rail over 0-70 C on IHP SG13G2
(sg13_lv MOS, cap_cmim and rppd only). It is built from two Gm-C biquads (Q 0.541, then
1.307) of bulk-driven pseudo-differential transconductors. An on-chip constant-gmb loop
holds every input device's bulk transconductance to 1/R of an rppd string, and a 3-bit
trim on static pins selects a tap of that string so that the cutoff can be centred per
process corner. A master common-mode loop sets every cell's loads so that the outputs
sit at the reference vcmref.

Every figure on this page names its source. "Extracted" means the filter with biquad1
simulated from its drawn and extracted layout (devices and wiring capacitance) and the
other cells on their schematics. The input devices' n-well junctions to the substrate
are in no simulation, so the cutoff figures leave their capacitance out. "Schematic"
means every cell on its schematic. "Model" means the real-number SystemVerilog model of
section 11. Unless a figure says otherwise, it comes from the whole run
`signoff run signoff/lpf.toml` of this release (`make`), whose tables are in
doc/results/. Noise is a .noise estimate.

![Cutoff at the three corners](plots/ac_corners.png)

## 2 Pins

The top cell is `lpf` (cells/lpf.spice). Its pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode at vcmref |
| outp, outn | output | differential output, common mode at vcmref, 0.25 pF a side nominal load |
| vcmref | input | common-mode reference: gates and wells only, under 1 nA once the supply is up, up to 49 nA during power-up (section 3) |
| t2, t1, t0 | input | static trim code, t2 the most significant bit, code 4 (1 0 0) nominal |
| vdd | supply | 0.57-0.66 V |
| vss | supply | ground |

## 3 Operating conditions

The operating conditions of the rows of section 4 are given in the following table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 0.57 | 0.60 | 0.66 | V |
| Temperature | 0 | 27 | 70 | C |
| vcmref | | vdd/2 | | V |
| vcmref source impedance | | | 100 | kOhm |
| Source impedance, a side | | 10 | | kOhm |
| Output load, a side | | 0.25 | | pF |

The rows hold at the nominal load of 0.25 pF a side, which is counted in biquad2's output
node. Section 9 gives the cutoff against the load.

The benches of section 4's rows feed vcmref from 200 kOhm / 200 kOhm on the bench
supply with 1 pF, a 100 kOhm source (benches/fixture.inc). The pin's gates and wells
charge while the supply ramps and the bias starts: the startup bench reads the pin's
peak current at 42 / 27 / 29 nA at tt / slow / fast, and a scratch sweep over the 27
crossings of the three processes at most 49 nA (slow, 70 C, 0.66 V). A source of higher
impedance leaves vcmref below vdd/2 at the end of the ramp and delays start-up: from
1 MOhm and 1 pF, vcmref ends the ramp 45 mV low and start-up at tt, 70 C, 0.57 V takes
23.6 us, against 18.2 us from 100 kOhm (scratch runs of startup, biquad1 extracted).

The three corners are tt (typical, 0.6 V, 27 C), slow (ss MOS, high rppd and MIM, 0 C,
0.57 V) and fast (ff MOS, low rppd and MIM, 70 C, 0.66 V). The cutoff is also held at
every combination of 0.57, 0.6 and 0.66 V with 0, 27 and 70 C at each corner.

## 4 Electrical characteristics

The figures of the whole run are given in the following table. The cutoff, THD, noise,
model and master CMFB rows run at each corner's trim code (tt 4, slow 6, fast 3), and the
others at code 4. Every figure is from the filter with biquad1 extracted, except the model's rows,
which are from the model fitted to that filter. A range gives the least and the greatest
value over the points that the row holds.

| Parameter | Condition | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|---|
| Cutoff (-3 dB) after trim | 0.57-0.66 V, 0-70 C, 9 points a corner | 0.922-1.027 | 0.946-1.060 | 0.919-1.060 | 0.90-1.10 | MHz |
| Cutoff at code 4 | same points | 0.922-1.027 | 0.834-0.931 | 0.993-1.137 | reported | MHz |
| DC gain | code 4 | -0.71 | -2.78 | -1.16 | -1.5 to 1.5 | dB |
| DC gain after trim | 0.57-0.66 V, 0-70 C, 9 points a corner | -0.59 to -1.10 | -0.61 to -3.62 | -0.76 to -1.46 | -1.5 to 1.5 | dB |
| THD, 0.4 Vpp differential, 330 kHz | | 0.38 | 0.81 | 0.96 | 1 | % |
| THD, as above | fast, 70 C, 0.57 V | | | 1.83 | 1 | % |
| THD, as above | 70 C, 0.57 V | 1.38 | 1.56 | | 1 | % |
| THD, as above | fast, 70 C, 0.6 V | | | 1.44 | 1 | % |
| Selectivity, G(100 kHz) - G(5 MHz) | from power-up | 53.7 | 54.6 | 51.0 | at least 40 | dB |
| Input-referred noise, 1 kHz-1 MHz | .noise estimate | 892 | | | 1000 | uV rms |
| Power, idle | 0.6 V, 27 C | 65.1 | | | 80 | uW |
| Bias start-up from a 10 us ramp | IP supply current within 2% of final | 16.0 | 18.4 | 16.5 | 20 | us |
| Bias start-up, as above | fast, 70 C, 0.57 V | | | 18.7 | 20 | us |
| Bias start-up, as above | 27 C, 0.57 V | | 18.3 | | 20 | us |
| Bias start-up, as above | 70 C, 0.6 V | | 17.4 | | 20 | us |
| Bias start-up, as above | 0 C, 0.66 V | | 18.4 | | 20 | us |
| Bias start-up, as above | 70 C, 0.57 V | | 19.4 | | 20 | us |
| Bias start-up, as above | second ramp, after 20 us at 0 V | | 24.1 | | 20 | us |
| Outputs settled after power-up | each within 5 mV of final | 14.8 | 17.8 | 16.1 | 30 | us |
| Master CMFB phase margin | in the filter | 68.6 | 90.7 | 59.6 | at least 50 | deg |
| Master CMFB phase margin, as above | fast, 70 C, 0.57 V | | | 62.4 | at least 50 | deg |
| Master CMFB phase margin, as above | fast, 27 C, 0.66 V | | | 62.2 | at least 50 | deg |
| Master CMFB phase margin, as above | 0 C, 0.66 V | | 66.9 | | at least 50 | deg |
| Bias loop phase margin | | 61.4 | 68.2 | 57.2 | at least 50 | deg |
| Bias loop phase margin | fast, 70 C, 0.57 V | | | 58.5 | at least 50 | deg |
| Model cutoff against transistors | same code and point | 0.11 | 0.20 | 0.01 | 3 | % |
| Model cutoff after trim | corner's own point | 0.992 | 0.953 | 0.926 | 0.90-1.10 | MHz |
| Dynamic range at 1% THD (model) | over the .noise estimate | 47.4 | 49.4 | 46.6 | at least 48 (stretch) | dB |

The THD figures are of the circuit without mismatch. Mismatch adds second harmonic
through each sample's output offset, and some samples at tt and fast exceed 1% THD.

The DC gain at slow (-2.78 dB at code 4, down to -3.62 dB after trim at 0 C and 0.57 V),
the THD at 70 C with 0.57 V (1.38 / 1.56 / 1.83% at tt / slow / fast) and at fast,
70 C, 0.6 V (1.44%), and the start-up on the second ramp after 20 us at 0 V (24.1 us at
slow) miss their limits, and the cutoff misses the stretch window of 0.94-1.06 MHz at
70 C (0.922 MHz at tt, 0.919 MHz at fast). Section 12 lists them. The slow column's
start-up and phase-margin rows other than the corner's hold slow process at the supply
and temperature given. The master CMFB's phase margin is that of its loop inside the
whole filter, opened at the gate of the error amplifier's second stage by voltage and
current injection; its crossover is 484 / 74.6 / 346 kHz.

## 5 Trim

The three pins t2 t1 t0 select one of eight taps of the bias's rppd string (code 4 is
nominal). The code that centres each process corner is found on the nominal circuit at
0.6 V and 27 C and then applied at every supply and temperature point. The cutoff of the
nominal circuit at every code is plotted below (whole run, cutoff bench). The largest
step between adjacent codes is 7.19 / 6.30 / 7.70% at tt / slow / fast against a limit
of 8%. The trimmed codes are 4 / 6 / 3.

![Cutoff against trim code](plots/trim_codes.png)

## 6 Mismatch

In 40 fixed-seed mismatch samples at slow and 0.57 V, every sample at 0 C and 39 of 40
at 70 C keep the output common mode within 50 mV of vcmref and the cutoff within 5% of
the nominal circuit at the same code (limit 38 of 40). The one miss at 70 C reads +6.39%.
The bias cell's own share, gmb sigma over mean in 40 samples at slow and 0.57 V, is
1.407% against the project's budget of 1.5%. The THD of mismatch samples is given in
section 8.

## 7 Noise

The input-referred noise density at tt (code 4, 0.6 V, 27 C) is plotted below. It
integrates to 892 uV rms over 1 kHz-1 MHz. It is ngspice's .noise estimate of the whole
filter with its bench driver, whose two 10 kOhm source resistors add about 18 uV rms. The
density falls from about 4.0 uV/sqrt(Hz) at 1 kHz to about 0.8 uV/sqrt(Hz) near 200 kHz,
and rises again toward 1 MHz as the filter's own gain falls.

![Input-referred noise density](plots/noise_density.png)

## 8 Linearity

The transistors' THD at 0.4 Vpp differential and 330 kHz is 0.38 / 0.81 / 0.96% at
tt / slow / fast (section 4). The slow figure is read 20-50 us after the tone starts,
while the filter still settles under it, and reads 0.72% 300 us after the ramp
(section 12). At 70 C and 0.57 V it is 1.38 / 1.56 / 1.83%, over the
limit on every process, and 1.44% at fast, 70 C, 0.6 V: the outputs' swing takes the
input devices' drains towards triode and M3b into triode at the negative peaks, and
their margin shrinks as the supply falls and kT/q grows. These figures are of the
circuit without mismatch. Mismatch adds second harmonic through each sample's output
offset, and some samples at tt and fast exceed 1% THD. In 16 fixed-seed mismatch samples
at each corner's own point (a scratch copy of the thd bench with 16 samples, biquad1
extracted), 2 at tt and 10 at fast exceed 1%, the highest reading 1.21% and 1.64%; the
second harmonic of that fast sample is 1.38%, with the outputs 30 mV apart, against
0.16% without mismatch (signoff/pending, thd_mismatch). At tt, 70 C, 0.57 V the THD is
0.26% at 0.2 Vpp and 0.67% at 0.3 Vpp (scratch copies of the thd bench with the tone's
amplitude changed, biquad1 extracted, on the cut before the start-up changes of
doc/failures.md, section 3.4). The model's THD against the input amplitude at
330 kHz is plotted below. The model reads 0.46 / 0.25 / 0.54% at 0.4 Vpp, against the
transistors' 0.38 / 0.81 / 0.96%, because it holds only each cell's input cubic term
from a DC sweep and none of the outputs' swing, which the transistors add at slow and
fast. Its amplitude at 1% THD is 0.59 / 0.79 / 0.54 Vpp differential.

![THD against amplitude, model](plots/thd_amplitude.png)

## 9 Output load

The output load is part of biquad2's output node, so the cutoff falls as the load
grows. The cutoff at each corner's trim code and own point against the load a side is
given in the following table (design bench design_load, `make design`, extracted
biquad1, run on the cut before the start-up changes of doc/failures.md, section 3.4,
whose cutoffs after trim read within 0.9% of this cut's at every point). The rows hold at 0.25 pF. Read linearly between the table's points, a load above about
0.36 pF (fast), 0.41 pF (slow) or 0.53 pF (tt) a side takes the cutoff at the corner's
own point below 0.9 MHz.

| Load a side (pF) | tt (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|
| 0.10 | 1.046 | 0.998 | 0.981 |
| 0.25 | 0.990 | 0.947 | 0.931 |
| 0.50 | 0.910 | 0.872 | 0.857 |
| 1.00 | 0.785 | 0.751 | 0.739 |

![Cutoff against output load](plots/cutoff_load.png)

## 10 Layout

biquad1 (four gm cells, the damping resistor and the four MIM capacitors) is drawn by
a Magic Tcl script from the kit's device generators (layout/biquad1.tcl, `make layout`).
It is 577.6 x 185.2 um (1.066e5 um2). In the whole run `signoff run
signoff/biquad1.toml` it passes the kit's DRC decks (main and maximal, LU.b included) and
LVS, and its planted dropped via is caught by LVS. Its pole after trim, from the
extracted block, is 0.977 / 1.116 / 0.935 MHz at tt / slow / fast against 0.90-1.10 MHz,
so slow misses (section 12). gm, cmfb, bias and biquad2 are not drawn yet.

![biquad1 layout](plots/biquad1_layout.png)

## 11 Model

The model (model/, real-number SystemVerilog, run in Icarus with `iverilog -g2012`)
writes each section's two nodes as their state equations, differential, with totals a
side:

    C1 dvA/dt = i1 + i2 + i4 - gA vA        C2 dvB/dt = i3 - gB vB

Each of the four cells of a section (input, damping, A to B, B back to A) is a
transconductance with a lag, a cubic term and an output conductance:

    i = gmb v (1 - c3 v^2) / (1 + s tau) - go vout

where v is the cell's differential input and c3 = 1/(4 V3^2) (negative where the cell
expands). The nodes and the lag take a fixed step of 0.947 ns (3200 steps a period of
330 kHz) by a second-order Adams-Bashforth rule, which reads the cutoff of its own
equations within 0.002% (tests/test_model.py). A parameter file that lacks a key, repeats
one, holds an unknown one or a value that is not a finite number stops the run with an
error.

The model bench (`model`, benches/model.py) makes its parameters at each corner in the
same run, at the trim code that centres the corner at 0.6 V and 27 C and at the corner's
own supply and temperature:
- gmb, go and c3 from DC sweeps of one gm cell whose gate and correction are the
  filter's own vbp and vcmc (inputs swept over +/-0.2 V, outputs over +/-0.1 V around
  vcmref), and tau from the same cell's AC phase over 0.2-2 MHz;
- C1, gA, C2 and gB of each section from a least-squares fit of the model's section to
  the transistors' node responses vA/vin and vB/vin over 20 kHz-2 MHz (node A weighted
  0.1, because the cutoff rests on the section's output);
- the transistors' cutoff from the filter's own AC run, and the input-referred noise from
  its .noise run at the same point.

The model's cutoff comes from its step response (1 mV, 30 us), and its THD from tones at
330 kHz over ten whole periods after 6 us. The dynamic range is the rms input amplitude
at 1% THD over the .noise estimate of the input-referred noise.

The parameters that the whole run's model bench fitted at each corner are given in the
following table (figures of the bench `model`).

| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| Trim code | 4 | 6 | 3 | |
| gmb | 12.54 | 13.04 | 12.82 | uS |
| go / gmb | 0.0224 | 0.1136 | 0.0347 | |
| c3 | -0.266 | -0.218 | -0.358 | 1/V2 |
| tau | 4.59 | 4.30 | 4.81 | ns |
| biquad1 C1, C2 | 2.509, 1.451 | 2.552, 1.418 | 2.550, 1.527 | pF |
| biquad1 gA / gmb (damping resistor) | 1.597 | 1.406 | 1.723 | |
| biquad2 C1, C2 | 2.532, 1.541 | 2.666, 1.579 | 2.454, 1.517 | pF |
| Fit residual, biquad1 and biquad2 outputs | 0.034, 0.020 | 0.017, 0.009 | 0.044, 0.028 | dB rms |
| Transistors' cutoff | 0.990 | 0.947 | 0.931 | MHz |
| Model's cutoff | 0.991 | 0.949 | 0.931 | MHz |

The model is differential: it carries no common mode, so the sections' common-mode ring
after power-up (section 12) is not in it.

The model's long records (THD against amplitude and frequency, a 200-period spectrum) are
in doc/model_records.md (`make records`).

## 12 Open items

The following items of the specification are not met in this release. Each stands in
signoff/pending with its attempts.

| Item | Figure | Limit |
|---|---|---|
| DC gain at slow (code 4) | -2.78 dB | -1.5 to 1.5 dB |
| DC gain after trim at slow, 4 of 9 points | -3.62 dB at 0 C, 0.57 V | -1.5 to 1.5 dB |
| THD at 70 C, 0.57 V: tt / slow / fast | 1.38% / 1.56% / 1.83% | 1% |
| THD at fast, 70 C, 0.6 V | 1.44% | 1% |
| Start-up on the second ramp after 20 us at 0 V, slow | 24.1 us | 20 us |
| THD in mismatch samples (no row holds them; scratch run, 16 samples) | 2 of 16 at tt, 10 of 16 at fast over 1%; at most 1.21% / 1.64% | 1% |
| biquad1's pole at slow, extracted block | 1.116 MHz | 0.90-1.10 MHz |
| Dynamic range at 1% THD, model (stretch) | 47.4 / 46.6 dB at tt / fast | at least 48 dB |
| Cutoff within 6% (stretch) | 0.919 MHz at fast, 70 C, 0.57 V | 0.94-1.06 MHz |

biquad2's cells carry larger feed-forward capacitors (436 fF on node A's cells, 296 fF
on Gm3), which damp the sections' common-mode ring after power-up: each output is within
5 mV of its final value by 14.8 / 17.8 / 16.1 us. biquad1, drawn with 150 fF, still
rings at tt: the outputs' CM moves 2.3 mV peak to peak between 30 and 40 us. At fast,
0 C, 0.57 V, a crossing that row cm_settle does not hold, the outputs ring for longer:
within 5 mV by 36.7 us (a scratch sweep of startup over the 27 crossings of the three
processes at code 4, biquad1 extracted; signoff/pending, cm_settle_fast_low_supply). In
the same sweep, with vcmref from the source of section 3, start-up meets 20 us at every
crossing, the longest 19.4 us at slow, 70 C, 0.57 V, and reads 18.2 us at tt, 70 C,
0.57 V and 16.8 us at tt, 70 C, 0.6 V, crossings that no row holds. Under the THD
bench's tone at slow, biquad2's sense nodes settle on their strings for some 300 us
after the power-up hold releases: the outputs' CM rises 11 mV and the gain at 330 kHz
falls 1.0 dB, and the THD reads 0.85% 70 us after the ramp and 0.72% after 300 us,
against row thd's 0.81% over 40-70 us (scratch copies of thd; signoff/pending,
thd_settling_slow). After a power cycle the hold arms again, but from 0.17 V on its
delay node, and the bias's detector latch keeps 0.15 V, so start-up on the second ramp
misses by 4.1 us. The larger capacitors raised
the THD from 0.33 / 0.63 / 0.91% (doc/blocks/gm.md, section 7.1).
