# Design review table

Each finding of the review of the plan (DR1-DR10), and each case of the second
review, with the test, row or run of this project that answers it and its result.
Figures are from the schematic (no layout is drawn yet), from the run named beside
them. Status: answered (the run shows the fault absent), missed (the run shows it
present, with the figure; the row or item is in signoff/pending), pending (the part
that would answer it is not built yet; listed in signoff/pending).

Runs named below: **whole run** is `signoff run signoff/lpf.toml` of this cut, whose table and figures
are in docs/results/; **design_gm**, **design_bias**, **design_biquad** are
`signoff sim signoff/lpf.toml BENCH --corner tt,slow,fast`; **design_bias_mc** is
`signoff sim signoff/lpf.toml design_bias_mc --corner slow` (40 samples, the row bias_mismatch); **x_ffl** is `signoff sim signoff/lpf.toml thd startup bias cmfb --corner fast --at vdd=0.57`
(fast process, 70 C, 0.57 V). All are schematic runs.

## First review (DR1-DR10)

| Finding | Test, row or run | Result | Status |
|---|---|---|---|
| DR1 CM loads fixed by the corner | design_gm prints G_cm/gmb, load share, ring gain = 1/(3 (G_cm/gmb)^2); rows cmfb_pm, cmfb_pm_fast_low_supply; tran's node CM errors | load share 1.00 at tt, slow, fast (the loads carry the whole side current, vcmc 243 / 360 / 118 mV); G_cm/gmb 1.42 / 4.51 / 1.74, ring gain 0.166 / 0.016 / 0.110 against 1/9; cmfb_pm 86.0 / 99.3 / 79.6 deg (whole run), 80.9 at x_ffl; tran CM errors at most 0.90 / 8.35 / 1.02 mV (whole run) | missed at tt (ring gain 0.166): pending dr1_cm_ring |
| DR2 weak inversion misses THD | row thd (whole run), row thd_fast_low_supply (x_ffl); design_gm prints HD3 of one cell | about 3.5 uA a side (7.0 uA a cell at tt); HD3 of a cell 0.43 / 0.36 / 0.56%; thd 1.25 / 0.26 / 1.23%, 1.02% at x_ffl, against 1% | missed at tt, fast and x_ffl: pending lpf:spec:thd, lpf:spec:thd_fast_low_supply |
| DR3 trim switches and steps | design_bias prints gmb at all 8 codes; cutoff prints the search's cutoff at all 8 codes (fc_trim0_mhz ... fc_trim7_mhz); row bias_pm with the switches' RC in the loop | geometric 7% taps switched onto the replicas' wells (no DC current in the switches); gmb steps 7.00-7.60% (tt), 7.31-7.65% (slow), 7.18-7.64% (fast), monotonic; codes 0 and 7 at -25.4% and +23.5% of code 4 at tt; bias_pm 91.0 / 82.5 / 91.6 deg (whole run). On the cutoff (whole run, search at 0.6 V, 27 C): codes 0 and 7 at -25.2% / +19.8% (tt), -20.2% / +10.3% (slow), -26.7% / +24.4% (fast); steps 5.6-7.8%, 2.5-6.5%, 7.1-8.1% | answered for the switches and the bias's steps; the cutoff's reach and fast's steps missed: pending trim_span |
| DR4 node losses move the cutoff | design_gm prints go/gmb; rows dc_gain and cutoff | go/gmb 0.068 / 0.192 / 0.072 against 0.02; dc_gain -1.38 dB at tt, -1.37 dB at fast, no value at slow; cutoff at slow with code 7: 0.760-1.032 MHz over supply and temperature (whole run) | missed: pending dr4_node_losses, lpf:spec:cutoff, lpf:spec:dc_gain |
| DR5 output load not in the capacitor table | 0.25 pF a side in benches/fixture.inc, counted in biquad2's C2 (cells/biquad2.spice); design_biquad fits fo2 1.000 MHz, Q2 1.301 at tt with it; row cutoff | cutoff after trim 0.946-0.994 MHz at tt, 0.969-1.017 MHz at fast (whole run); the datasheet's cutoff against load is not written | answered on the benches; the curve against load pending (datasheet) |
| DR6 vcmref carrying current | design_bias prints the bias cell's current into vcmref; startup prints iref_pin_na | bias cell 0.17-2.7 pA (one gate); the IP's pin: 0.008 / 0.007 / 1.06 nA (whole run), 0.47 nA at x_ffl; at fast the master's two input wells (forward-biased to the source) give it | missed at fast (1.06 nA against under 1 nA): pending dr6_vcmref_leakage |
| DR7 figures blind to a sign | tests/test_ac.py (swapped output pair, crossed input transconductor: the sign flips); ac prints gain_sign and fails an inverted filter; cmfb prints pm_deg = -180 on a positive-feedback DC loop gain; tran's selectivity with its passband guard | tests pass (pytest); a scratch copy of cmfb with the error amplifier's inputs swapped read pm_deg = -180 at tt, slow and fast (docs/blocks/gm.md); tran prints selectivity_db = 0 at slow, where there is no passband (whole run) | answered; the planted fault in the configuration pending (fault_cmfb_swapped_inputs) |
| DR8 trim search on the wrong circuit | benches/lpfbench.py: one search a run on the header without mismatch at 0.6 V, 27 C, checked from the run's own log and operating point, the code applied at the point and to the sample and printed; yield with no mismatch | cutoff prints one code over the nine points of each corner: 4 at tt, 7 at slow, 2 at fast (whole run); `signoff sim signoff/lpf.toml yield --corner tt --samples 0` (no mismatch) reads fc_dev_pct = 0, vocm_err_mv 0.008 | answered |
| DR9 a dead bias passes "settled" | startup's settled rule (final current within 30% of 90 uA and output CM within 50 mV, else the run's length); design_bias runs the bias with its start-up branch cut | start-up leftover 0.37 / 0.17 / 0.72% of the bias current; with the branch cut: 59.3 us at tt and 60 us at slow (fail, as they must), 18.9 us at fast (the cell starts on leakage) | missed at fast: pending dr9_startup_cut_fast |
| DR10 no bench saw the CM loops | every AC and noise run checks node CMs against a 200 us power-up (5 mV); tran from power-up prints node CM errors at every corner; design_gm prints the ring gain | the check voids slow's cutoff, dc_gain and yield runs (vcmc 0.413 V op against 0.464 V power-up at slow, 0 C, 0.57 V): the master's slow tail at slow, listed under those rows; CM errors as in DR1; the biquads' CM step response is not a design bench yet | answered at tt and fast; the CM step pending (dr10_cm_step) |

## Second review

| Case | Test, row or run | Result | Status |
|---|---|---|---|
| 1. The binding cutoff row never runs with the extracted first biquad | rows cutoff and cutoff_tight | biquad1 is not drawn yet. Rule, in signoff/pending (layout_biquad1): once drawn, signoff/lpf.toml gives biquad1 its layout with capacitance extraction so that the cutoff rows simulate the extracted biquad1 inside lpf at every corner and point | not built yet: pending layout_biquad1, lpf:spec:cutoff |
| 2. The bias loop has no mismatch budget | the project's row bias_mismatch (signoff/lpf.toml, bench design_bias_mc, run in CI): sigma/mean of the bias cell's gmb, 40 samples at slow, 0.57 V, at most 0.02 | sigma/mean 3.7% (three attempts: 5.4%, 3.7%, 3.3%, docs/blocks/bias.md); the whole filter's yield at slow, 70 C reads 40 of 40 samples within 5% (fc_dev_pct -4.57 to +2.75, whole run); at tt, 0.57 V (not a corner of the row; `signoff sim signoff/lpf.toml yield --corner tt`) 36 of 40 at 0 C and at 70 C, fc_dev_pct sigma 2.7% and 3.0% | missed: pending lpf:spec:bias_mismatch |
| 3. The master regulating the load gates, not the output CM | cmfb prints the master's output CM against vcmref; design_gm prints the load share | vcmc enters no sense network: it gates only the triode devices under the loads, and the error amplifier senses the master's two outputs at its own gates (cells/cmfb.spice); master output CM within 0.014 / 1.04 / -1.52 mV of vcmref (whole run), -0.53 mV at x_ffl; load share 1.00 at every corner | answered |
| 4. The trim reaching only +21% | design_bias (codes), cutoff (fc_mid_mhz against fc_mhz at slow) | taps at 7%: the bias's gmb at codes 0 and 7 sits at -25.4% and +23.5% of code 4 at tt, but the cutoff follows it less at the upper codes: code 7 gives +19.8% at tt, +10.3% at slow, +24.4% at fast (whole run). At slow the cutoff at code 4 is 0.788 MHz at 0.6 V, 27 C and code 7 gives 0.869 MHz: slow needs about +27%, mostly from the cells' losses at slow (DR4) rather than RC | the case holds, in the cutoff rather than the taps: still open, pending trim_span, lpf:spec:cutoff, dr4_node_losses |
| 5. The crossing of fast process, 70 C and 0.57 V | the project's rows thd_fast_low_supply, startup_fast_low_supply, cmfb_pm_fast_low_supply, bias_pm_fast_low_supply (signoff/lpf.toml), run in CI | x_ffl: thd 1.02% (limit 1), startup 19.6 us (20), cmfb_pm 80.9 deg, bias_pm 92.3 deg | rows added; THD there missed: pending lpf:spec:thd_fast_low_supply |
