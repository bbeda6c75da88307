=================================
lpf design review table
=================================

1 Findings
==========

The following table holds every finding of the plan's reviews (DR1-DR29), the five
cases of the plan's second review (Case 1-5) and the findings of the runs of this cut
(N1-N18). Each row gives the failing case, its severity, the fix or the reason for none,
the row or run that covers it with its figure, and the status. A figure marked sch is
from the schematic, and one marked ext is from the extracted layout of biquad1. Figures
at the three corners are written tt / slow / fast. A name in parentheses in the status
column is the finding's entry in signoff/pending. The runs are named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 30 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Row or run, figure
     - Status
   * - DR1
     - Loads with gates at the output CM spread 15 times over the corners, and the
       biquads' CM ring latches or offsets grow
     - high
     - The master's correction moves the loads' current both ways (M3b on M5), and the
       loads of every cell carry the whole side current
     - G_cm/gmb 1.42 / 3.33 / 1.88 and ring gain 0.165 / 0.030 / 0.094 (design_gm,
       sch). Node CM errors at most 4.2 / 6.8 / 2.2 mV (tran, ext). With larger
       feed-forward capacitors in biquad2's cells, row cm_settle reads 14.8 / 17.8 /
       16.1 us (startup, ext)
     - open at tt, where the ring gain is over 1/9 and biquad1 still rings by about
       5 mV (dr1_cm_ring)
   * - DR2
     - A weak-inversion pair misses the THD row
     - high
     - Inputs 20u/5u at about 5.2 uA a side (gmb/I about 2.4 /V)
     - HD3 0.256 / 0.216 / 0.329% (design_gm, sch). Row thd 0.38 / 0.58 / 0.96% (ext)
     - open at fast, 70 C, 0.57 V (thd_fast_low_supply)
   * - DR3
     - Trim switches without gate drive, and steps that are not geometric
     - high
     - Taps placed from the searched cutoffs. They are not geometric in gmb, because
       biquad1's rppd damping does not follow the code. One string source and one sink
       a code, and no switch in a current path (sources switched at their gates, sinks
       at their sources)
     - Steps 4.4-6.0% in gmb (design_bias, sch). Row trim_step 7.19 / 6.33 / 7.69%
       (ext). Row bias_pm 69.7 / 70.2 / 69.6 deg (ext)
     - answered
   * - DR4
     - Node losses move the cutoff by more than the trim follows
     - high
     - Cancelling pair M7/M8 and W/L 128 for M3b, with the capacitors set for the
       nominal loss in situ
     - Net loss 0.023 / 0.104 / 0.039 gmb (design_gm, sch). Rows dc_gain -0.71 / -2.75
       / -1.16 dB (ext) and cutoff 0.918-1.026 / 0.938-1.060 / 0.918-1.061 MHz (ext)
     - open at slow (dr11_loss)
   * - DR5
     - The output load was not in the capacitor table
     - medium
     - 0.25 pF a side in benches/fixture.inc, counted in biquad2's C2
     - Row cutoff 0.918-1.026 / 0.938-1.060 / 0.918-1.061 MHz (ext). design_load at each
       corner's trim code and own point: 1.046 / 0.998 / 0.981 MHz at 0.1 pF and
       0.785 / 0.751 / 0.739 MHz at 1 pF a side (ext), in the datasheet, section 9
     - answered
   * - DR6
     - vcmref carrying the bias's or the wells' current
     - medium
     - vcmref feeds gates only. The bias buffers its own copy, and the master's two
       input wells now sit on a buffered copy inside cmfb_master
     - vcmref pin current 0.011 / 0.002 / 0.069 nA, and 42 / 27 / 29 nA at its peak
       during power-up, printed by startup (ext)
     - answered, with the row's 1 nA budget met at every corner
   * - DR7
     - Figures blind to a sign
     - high
     - Signed gain, pm_deg = -180 for positive feedback, and the planted fault
       cmfb_swapped_inputs
     - tests/test_ac.py. The fault check of the whole run, in which
       cmfb_swapped_inputs is caught by cmfb_pm
     - answered
   * - DR8
     - Trim search on the wrong circuit
     - high
     - One search a run on the header without mismatch at 0.6 V, 27 C, with its code
       used at the point and for the sample
     - One code over the nine points of each corner, 4 / 6 / 3 (cutoff, ext)
     - answered
   * - DR9
     - A dead bias passes "settled"
     - medium
     - The settled rule of startup. A latching detector and keepers hold the
       zero-current state, so the cell with its start-up branch cut stays off
     - With the branch cut 0.020 / 0.003 / 0.25 uA and no start (design_bias, sch)
     - answered at every corner
   * - DR10
     - No bench saw the filter's internal CM loops
     - high
     - Every AC and noise run checks node CMs against a 400 us power-up, and tran
       prints node CM errors
     - Node CM errors at most 4.2 / 6.8 / 2.2 mV (tran, ext). The biquads' CM step
       response is not a design bench yet
     - open (dr10_cm_step)
   * - DR11
     - The loads' output resistance collapses at slow (go/gmb 0.19)
     - high
     - M3b at W/L 128 leaves about 50 mV across M5 at ss 0 C 0.57 V. Five changes were
       tried (doc/blocks/gm.md, section 4) and none was kept
     - Net loss 0.104 gmb at slow and 0.062 at slow 0.6 V (design_gm, sch)
     - open (dr11_loss)
   * - DR12
     - The correction runs out of range at slow
     - medium
     - The wider M3b leaves vcmc mid-range at slow
     - vcmc 217 / 292 / 119 mV, and 141 mV at fast 0.57 V (design_gm, sch). vcmc stays
       at least 0.28 V from vdd, and at fast it is 19 mV over the 0.1 V aim from vss
     - answered
   * - DR13
     - A CM overshoot at power-up and its slow tail (start-up 41 us)
     - high
     - The cells' power-up hold (16u gates, which conduct at ss 0 C 0.57 V), the
       master's capacitor split, the bias's current-limited start-up, and a zero in the
       bias loop (2.0 pF with 490 kOhm on g1) that takes the tail from its crossover
     - Row startup 16.0 / 18.4 / 16.5 us, and 18.7 us at fast 0.57 V (ext). 15 us
       after the ramp, vcmc is 0.82 / 0.85 / 1.56 mV and the outputs' CM within
       5 mV (startup, ext); 2.08 mV at slow 0 C 0.6 V (scratch sweep)
     - answered at every corner
   * - DR14
     - The error amplifier's current collapses at slow and cold
     - medium
     - A tail from the bias was built and not kept (phase margin 33-54 deg at tt). The
       capacitor split removes the long slew
     - ugf 484 / 74.6 / 346 kHz, the loop in the filter (cmfb, ext)
     - open (dr14_ea_crossover)
   * - DR15
     - THD misses at tt and fast
     - high
     - As DR2
     - Row thd 0.38 / 0.58 / 0.96% (ext). Row thd_fast_low_supply 1.83% (ext)
     - open at fast, 70 C, 0.57 V (thd_fast_low_supply)
   * - DR16
     - The bias's matching
     - high
     - Replicas of 200 um2 each (20u/10u) at the cells' current density, 324 um2
       mirror units and a 1.2 uA buffer tail
     - Row bias_mismatch 0.01498 against 0.015 (sch). Row lv_yield 40 of 40 at 0 C and
       39 of 40 at 70 C (ext)
     - answered
   * - DR17
     - The trim measured on gmb, not on the cutoff
     - medium
     - The project's row trim_step on the cutoff search, with the taps placed from it
     - Row trim_step 7.19 / 6.33 / 7.69% (ext)
     - answered
   * - DR18
     - DC gain 0.12 dB inside its limit at tt
     - medium
     - Smaller losses. A 1.15 gmb input cell for biquad2 (THD 0.96% at tt) and a
       cancelling pair on biquad2's node B (THD 2.31% at tt) were tried and removed
       (doc/failures.md)
     - Row dc_gain -0.71 / -2.75 / -1.16 dB (ext)
     - open at slow (dc_gain, five attempts in doc/blocks/gm.md)
   * - DR19
     - The loss rule could not be met by long loads alone
     - high
     - As DR11
     - As DR11
     - open (dr11_loss)
   * - DR20
     - THD, replicas and power could not all hold
     - high
     - 20u/10u replicas and the bias at 9.8 uA
     - Row power 64.8 uW at tt (ext). Row thd 0.38 / 0.58 / 0.96% (ext)
     - power met. THD met at the corners and open at fast 70 C 0.57 V
   * - DR21
     - The cutoff budget did not close
     - high
     - The search runs on the extracted biquad1 at 0.6 V, 27 C
     - Row cutoff 0.918-1.026 / 0.938-1.060 / 0.918-1.061 MHz (ext)
     - answered for the cutoff. The pole of biquad1 alone is open at slow
       (biquad1:spec:pole)
   * - DR22
     - The mismatch budget missed the yield row
     - high
     - As DR16
     - Row lv_yield 40 of 40 at 0 C and 39 of 40 at 70 C (ext). Row bias_mismatch
       0.01407 against 0.015 (sch)
     - answered
   * - DR23
     - The sense could not meet both its loss and a 15 us tail
     - high
     - The power-up hold of each cell's sense node, released after the bias has started
     - As DR13 (row startup and startup at slow, ext)
     - answered at every corner
   * - DR24
     - No room at 0.57 V for a large degeneration or a cascode under the outputs' swing
     - high
     - Plan: every current-path device keeps about 4.5 kT/q of Vds at +/-0.1 V, with about
       50 mV of fixed rppd degeneration and cascodes only on node A's cells
     - design_study (sch): the present cell's xm4b keeps 15-20 mV at fast, the shift
       cell's loads at least 151 mV but its current source 84-89 mV
     - open (dr24_headroom)
   * - DR25
     - The input drains near triode give a second THD term at fast 70 C 0.57 V
     - high
     - Plan: a lower-inversion input pair with the bias's replicas and taps set again
     - design_study (sch): HD3 at +/-0.1 V 1.58% (present) and 1.29% (shift) at fast
       0.57 V. No lower-inversion pair was run in the study
     - open (dr25_input_drains)
   * - DR26
     - DC gain needs Gm3's loss at 0.03 gmb at the trimmed code
     - high
     - Plan: Gm3's loss at most 0.03 gmb at every trimmed code, at code 7 at slow and at
       the crossings, and a project row for the DC gain at the trimmed code
     - design_study (sch): loss 0.139 / 0.162 gmb at slow codes 6 / 7 (present),
       0.18-0.26 (shift), 0.12-0.68 (split). Row dc_gain_trimmed: slow -3.58 dB at
       0 C 0.57 V (code 6), tt and fast met (cutoff, ext)
     - open (dr26_node_b_loss)
   * - DR27
     - The sections' CM loop rings at tt with a damping of about 0.05 after power-up
     - high
     - Plan: the sense node's own capacitance at most about twice C_ff, the CM loop's
       damping at least 0.5, and a project row for the outputs' CM within 5 mV by 30 us
     - design_study (sch), biquad2's CM step: with 150 fF in its cells the present cell
       peaked at 2.8-6.2 times its final value (damping 0.35 at tt), and with the
       built 436 fF and 296 fF it does not undershoot. Row cm_settle 14.8 / 17.8 / 16.1 us
       (startup, ext), against 100 (unsettled) / 17.2 / 33.9 us with 150 fF
     - met in biquad2. Open in biquad1, drawn with 150 fF (dr27_cm_ring_phase)
   * - DR28
     - The sections' Q is low at slow and fast, with no aim
     - medium
     - Plan: each section's fo and Q fitted in situ at each corner's trimmed code
     - design_fits (ext): biquad1 fo +4.0 / +25.6 / +11.1% of the filter's cutoff and
       Q +1.7 / +5.2 / -4.1%, biquad2 fo +2.0 / +12.3 / +14.2% and Q -2.2 / -24.3 / -7.8%
     - open (dr28_section_q)
   * - DR29
     - Forward body bias and a triode divider fail on arithmetic, and the gate-side
       directions are unmeasured
     - medium
     - Study the master-set shift of the loads' gates, a lower-inversion pair and a Gm3
       of its own, not the body bias or the divider
     - design_study (sch): the shift through the strings has a window of about 0.1-0.27 V
       for the loads' gates at 0.57 V against a need of 0.06-0.22 V. No candidate meets
       the rules (doc/blocks/gm.md, section 7)
     - open (dr29_directions)
   * - Case 1
     - The binding cutoff row never ran with the extracted first biquad
     - high
     - signoff/lpf.toml gives biquad1 its layout with capacitance extraction, and every
       lpf row simulates it
     - Row cutoff 0.918-1.026 / 0.938-1.060 / 0.918-1.061 MHz (ext). Pole of
       signoff/biquad1.toml 0.976 / 1.110 / 0.938 MHz (ext)
     - answered for the cutoff. The pole of biquad1 alone is open at slow
       (biquad1:spec:pole)
   * - Case 2
     - The bias loop had no mismatch budget
     - high
     - The project's row bias_mismatch at 1.5%
     - Row bias_mismatch 0.01498 against 0.015 (sch)
     - answered
   * - Case 3
     - The master regulating the load gates, not the output CM
     - medium
     - vcmc gates only M5/M6, and the error amplifier senses the master's outputs
     - The outputs' CM against vcmref 0.21 / 0.19 / 1.45 mV, printed by cmfb
     - answered
   * - Case 4
     - The trim reaching only +21%
     - high
     - Taps at 7.5%, one source and sink a code
     - The search of cutoff at 0.6 V, 27 C puts codes 0 and 7 at -23.6% and +23.2% of
       code 4 at tt (0.756 and 1.219 MHz), -21.3% and +20.0% at slow, and -25.3% and
       +24.9% at fast. Row trim_step 7.19 / 6.33 / 7.69% (ext)
     - answered. Slow reaches its centre at code 6 of 7
   * - Case 5
     - Fast process, 70 C and 0.57 V held by no corner
     - medium
     - The project's rows at fast, 0.57 V for thd, startup, cmfb_pm and bias_pm
     - thd_fast_low_supply 1.83%, startup_fast_low_supply 18.7 us,
       cmfb_pm_fast_low_supply 62.4 deg and bias_pm_fast_low_supply 58.5 deg (ext)
     - rows built. THD is open there
   * - N1
     - biquad1's node A cannot hold its cells. With two damping cells the extracted
       section read fo1 0.696 MHz and q1 0.652 at code 4, and the trim could not reach
       0.90 MHz at tt
     - high
     - One damping cell and an rppd resistor across node A. Q moves about 12% over the
       codes, since the resistor does not follow the trim
     - fo1 1.030 MHz, q1 0.555 and fc 0.991 MHz at code 4 (design_biquad with the
       extracted biquad1 at tt, ext)
     - answered. Q1 still follows the code, so the taps are placed from the searched
       cutoffs (row trim_step 7.69% at most, ext)
   * - N2
     - The bias's start-up detector made the whole filter's operating point fail at
       slow. gmin and source stepping failed, and ngspice's fallback gave vdd = 0
     - high
     - The cause was the benches, not the detector. ngspice's transient op took the
       supplies' pwl ramp at time 0 (0 V). The supplies are held at vdd for op and ac,
       optran ramps them, and each power-up sets the ramp first (doc/failures.md)
     - ac and the trim search give values at every slow point (cutoff slow 0.938-1.060
       MHz, dc_gain -2.75 dB, ext)
     - answered. Four yield samples that stop on a time step run through when repeated
       with finer steps (row lv_yield met, doc/failures.md)
   * - N3
     - The filter's CM rings at fast after power-up (up to 200 mV, decaying over some
       40 us) when the sense node is not held
     - medium
     - The power-up hold
     - startup 16.0 / 18.4 / 16.5 us, and 18.7 us at fast 0.57 V (ext)
     - answered, with a CM error of 1.5 mV at the end of startup at fast (ext)
   * - N4
     - A 1.15 gmb input cell lifts slow's DC gain but runs the output into its headroom
     - medium
     - Not kept (DR18)
     - thd at tt 0.96% with it and 0.17% without (sch)
     - answered by removal
   * - N5
     - The trim search takes each code's operating point from ngspice without a
       power-up to compare with. A transient op with 1 us steps and a 10 us ramp gave a
       dead filter at codes 4 and 6 of the slow search
     - medium
     - In part. The benches keep 0.5 us steps and a 20 us ramp. A run at the point that
       stops on a time step is repeated with finer steps and still checked against its
       power-up. Each code of the search must run (check_live requires vbp at least
       0.1 V under vdd, every node pair's CM within 50 mV of vcmref, and the gain at
       20 kHz within 6 dB of 0 dB). The search's operating point is still not compared
       with a power-up, and the AC solves its own operating point, which can differ
       from that of the op command
     - With the faster transient op all 80 yield runs at slow, 0.57 V, 0 and 70 C were
       void (ext). A copy of slow's search deck with that transient op at codes 4 and 6
       gave an op that passes the CM and vbp checks and an AC without gain, which the
       gain check fails (scratch, ext)
     - open (search_op_check)
   * - N6
     - The extraction gives one dummy PMOS (d = g = s = vdd) the whole vdd node's
       p-diffusion as its source junction (as 250 um2, ps 2.65 mm) on a signal well.
       This is about 0.5 pF, biased forward, on one side of one node, and the node
       depends on the placement
     - medium
     - None yet. In this layout it lands on the filter's input pin. The real junctions
       are spread over the wells, so the fix belongs in the drawing of the dummies
     - The dummy's bulk is inp in signoff's extracted biquad1 (ext). In one trial
       layout of the THD attempts it sat on biquad1's outp and gave 1.27% of second
       harmonic (ext)
     - open (ext_vdd_junction)
   * - N7
     - biquad2's CM ring after power-up decays with a time constant of about 65 us at
       fast 0.57 V, so the operating-point check at the end of a 200 us power-up passed
       or failed on the ring's phase
     - medium
     - biquad2's cells take larger feed-forward capacitors, which damp the ring, and the
       power-up of the command benches and of ac runs 120 us, four times row
       cm_settle's 30 us
     - Row cm_settle 14.8 / 17.8 / 16.1 us (startup, ext). Every cutoff point at every
       corner passes its check with 120 us (cutoff, ext)
     - answered
   * - N8
     - The model's sections taken from node admittances, gmb (vin - vB) / vA - gmb - 3 go
       and gmb vA / vB - go, fit only near the cutoff (biquad1's C1 reads 3.7 pF at
       30 kHz and 2.7 pF at 1 MHz), and the model's cutoff read 1.5% low at tt
     - medium
     - Each cell's lag (about 4.5 ns) measured in the probe's AC run, and a least-squares
       fit of both node responses in the model's own equations with node A weighted 0.1
     - model: err_pct 0.112 / 0.196 / 0.013% (ext); fit residuals 0.034 / 0.017 /
       0.044 dB rms on biquad1's output
     - answered
   * - N9
     - Forward Euler put the model's cutoff 1.2% above its own equations at a 0.95 ns
       step
     - low
     - Second-order Adams-Bashforth steps for the nodes and the cell lag
     - tests/test_model.py: within 0.1% of the equations (0.002% at 0.95 ns, scratch)
     - answered
   * - N10
     - The planted fault that the model must follow, the gm cell at half width, reaches
       only the schematic cells once biquad1 is drawn. The master then sets vcmc for
       half current, biquad1's node A sits 83 mV above vcmref at tt, and every trim
       search refuses the filter, so the fault ends the bench with an error, not a figure
     - medium
     - The planted slip is the bias's replica pair at the input devices' full width,
       which halves every cell's current, drawn cells included
     - Fault bias_replicas_full_width, caught by row model_cutoff in the whole run: the
       transistors read 0.481 / 0.498 / 0.445 MHz at code 7 and the model 0.480 / 0.498 /
       0.443 MHz (ext)
     - answered
   * - N11
     - The cell probe's sources returned their currents through the vcmref pin's 1 MOhm
       divider, and vbp moved 32.8 mV over the input sweep at tt
     - medium
     - The sources return through a unity copy of vcmref, and every probe point's vbp and
       vcmc must lie within 2 mV of the filter's own power-up
     - model at every corner (the check passes)
     - answered
   * - N12
     - The bulk-driven inputs' n-wells are filter nodes, and their junction to the
       substrate is modelled nowhere (neither the kit's MOS model nor Magic's extraction)
     - medium
     - None yet. The well's area and edge are known from the drawing (333 um2 and 122 um
       a device in biquad1)
     - design_nodes (ext): the wells that the simulation does hold are 1046 fF of
       biquad1's node A at tt, 570 fF of it the dummies in the input devices' wells
     - open (nwell_substrate_junction)
   * - N13
     - The bias loop's zero resistor was an rhigh, outside the specification's device set
       (sg13_lv MOS, cap_cmim, rppd)
     - medium
     - An rppd network with a weak-inversion NMOS (gate at vdd) and a PMOS (gate at vss),
       its rppd over an n-well at vdd (doc/blocks/bias.md, section 10)
     - bias_pm 61.4 / 68.2 / 57.2 deg and start-up 16.0 / 18.4 / 16.5 us (bias and
       startup, sch bias, ext biquad1); design_bias_mc 1.407% against 1.5%
     - answered
   * - N14
     - THD over 1% at 70 C, 0.57 V on every process and at fast, 70 C, 0.6 V
     - high
     - None kept (doc/failures.md, section 2.4)
     - thd (ext): 1.38 / 1.56 / 1.44%
     - open (thd_typical_low_supply, thd_slow_hot, thd_fast_mid_supply)
   * - N15
     - Start-up over 20 us at slow crossings, and after a power cycle
     - medium
     - rppd-fed follower sink, bounded zero, 2.0 pF, detector 3u/2u, later hold
       release, re-arming xdr (doc/failures.md, 3.4)
     - startup (ext): 17.4-19.4 us; 24.1 us cycled
     - open (startup_power_cycle)
   * - N16
     - Master CMFB margin in the filter 49.4 deg at fast
     - medium
     - Bench opens the loop in the filter; xrz 120 kOhm (doc/failures.md, 2.5)
     - cmfb (ext): 68.6 / 90.7 / 59.6 deg; 62.2 fast 27 C, 66.9 slow 0.66 V
     - answered
   * - N17
     - Datasheet's THD, start-up and extracted cutoff hold under fewer conditions
       than written
     - low
     - Sections 1, 4 and 8 name each condition
     - thd (ext, scratch, 16 mismatch samples): 2 / 10 over 1% at tt / fast
     - open (thd_mismatch, nwell_substrate_junction)
   * - N18
     - Start-up at tt 70 C and slow THD followed vcmref's source
     - medium
     - 100 kOhm source, the datasheet's most; THD tail not fixed
     - scratch sweep (ext): 18.2 / 16.8 us; thd slow (ext): 0.72% at 300 us
     - start-up answered; open (thd_settling_slow)

2 Runs
======

The runs named in the table are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Run
     - Command
     - Circuit
   * - whole run
     - ``signoff run signoff/lpf.toml``
     - This cut. Its table is doc/results/lpf.table.md and its values
       doc/results/lpf.values.csv.
   * - biquad1 run
     - ``signoff run signoff/biquad1.toml``
     - This cut.
   * - design benches
     - ``signoff sim signoff/lpf.toml design_gm --corner C``, and alike for
       design_bias, design_biquad, cmfb, bias and startup
     - design_gm ran before the bias's trim taps were retuned and its detector latch
       was given kb's capacitor. design_bias, bias and startup ran on the bias with the
       loop zero and 20u/10u replicas.
   * - scratch sweep
     - ``signoff sim signoff/lpf.toml startup --corner tt,slow,fast --at
       vdd=0.57,0.6,0.66 --at temp=0,27,70``, and alike for cmfb and bias
     - This cut, the 27 crossings of the three processes.
   * - design_load
     - ``signoff sim signoff/lpf.toml design_load --corner C`` (``make design``)
     - This cut.
   * - design_study
     - ``signoff sim signoff/lpf.toml design_study --corner C``
     - The cell of this cut and the two study cells of benches/design/study/, each at
       the corner's points (doc/blocks/gm.md, section 7).
   * - design_fits
     - ``signoff sim signoff/lpf.toml design_fits --corner C`` (``make design``)
     - This cut.
   * - design_nodes
     - ``signoff sim signoff/lpf.toml design_nodes --corner C`` (``make design``)
     - This cut, at code 4 (doc/blocks/gm.md, section 8).
   * - model records
     - ``make records`` after the whole run
     - The model with each corner's parameters from the whole run's model bench
       (doc/model_records.md).
   * - crossings
     - ``make crossings``
     - This cut, with its start-up and bias run again on the final bias
       (doc/crossings.md).
