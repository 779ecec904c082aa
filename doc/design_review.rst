Design review
=============

The architecture was reviewed once before any circuit was designed. The reviewers had only the
specification and the plan, worked concrete cases through it by hand and reported the faults they
could show. Every fault below was fixed in the architecture before design started, and no limit of the
specification was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - The 22.5 degree budget was converted at the nominal slope of 37.6 mV/LSB. At -3% amplitude the
       transition sits at 17.74 degrees, where the slope is 29.0 mV/LSB, so a 7.1 mV allowance gave
       0.51 LSB. The true allowance is 4.8 mV.
     - Blocks model_ramp
     - Budget in mV at L1 against 4.8 mV, added with one sign: stored level 1.0, offset 0.8, gain
       0.46, trim residue 0.75, total 3.0 mV.
     - A model test with every line at its budget in the worst direction (about 0.34 LSB at -3% and
       0.1 LSB at nominal amplitude), and the model bench at ss_cold and ff_hot. Both come with the
       Python model, which is not written yet, so this fault has no test yet.
   * - DR2
     - All three pairs tracked REFCLK together through the 5 kOhm source, so their lags were 4, 3 and
       2 ns. No single trim code could cancel all three.
     - Blocks model_ramp at -3%
     - Each pair tracks alone in the slot before its instant, so all three see one lag of about 2 ns,
       measured at the same corner. The plan set the trim target at t_lead less that lag. The
       references bench showed that the sign is the other way (a pair holds REFCLK as it was one lag
       earlier), so the target is t_lead plus the lag.
     - The references bench prints the signed error of every level at every corner. The lag bench
       repeats the frame with a 50 Ohm source and prints lag_spread_mv, the largest per-level change.
   * - DR3
     - The comparator offset was budgeted at its gates, but offset_after is searched at the follower
       inputs. Through a follower gain of 0.75 to 0.85 and a 200 fF C_AZ against about 160 fF of gate,
       1.2 mV at the gates became 2.3 to 2.9 mV.
     - Blocks offset_after
     - Refer the comparator through G = g_f C_AZ / (C_AZ + C_g) with C_AZ at least 4 C_g, at most
       1.0 mV at the gates. Auto-zero spans slots 13 to 4.
     - The offset bench over 30 seeds and its gain_g figure, and the offset_levels bench outside CI,
       whose run with 1 mV of delvto on one comparator input prints delvto_times_g, which must be 1.
   * - DR4
     - offset_before had 3% margin while a 30-sample sigma scatters by 13%, so a fixed seed could read
       over 6 mV with a probability of about 0.37.
     - Blocks offset_before by chance
     - Followers at most 3 mV per pair, 4.4 mV before cancellation in total.
     - The offset bench's before_mv over 30 seeds, and `make offset200` outside CI: on commit 56057c8
       199 of 200 seeds gave 3.275 mV sigma before cancellation (0.164 mV after) on the schematic;
       seed 38 stopped with 'timestep too small' (design notes).
   * - DR5
     - The reference follower inputs carried seven switch terminals and the signal inputs three, so the
       two path gains differed by 0.6 to 3.7%.
     - Costs margin, blocks model_ramp with large switches
     - The same switch set on all four follower inputs (dummies on the signal side), matched wiring,
       capacitance difference under 0.6 fF, gain ratio within 0.2%.
     - The references bench prints gain_ratio (g_r/g_s) at each corner from two runs at the last
       decision, at 22.5 and 202.5 degrees, where the held I meets L1 straight and crossed, and rows
       of phase_adc.toml hold it within 1 ± 0.002 at every corner, with the network and the
       comparator extracted. The settling bench prints the same paired reading for the buffer alone.
   * - DR6
     - One starved stage carrying all the trim load needed 48 ns at code 31 while CLK16 stays high for
       31.25 ns, so CLKD stopped for codes 20 to 31.
     - Blocks every trimmed row
     - At least four starved stages with restoring inverters, load bits spread over them, no stage
       slower than 12 ns at code 31 at ss_cold.
     - The trim bench at every corner, each code from an isolated edge, with a check that CLKD toggles
       every period.
   * - DR7
     - With the middle code at 16 only 15 steps lie above it, so an even 0.97 ns step gives
       above_ns = 14.5 ns, under the 15 ns limit.
     - Blocks trim_above
     - Every step between 1.1 and 2.3 ns at every corner, so both half ranges exceed 17 ns.
     - The trim bench at every corner, and a unit test of the curve figures on an even 0.968 ns curve,
       which must report 14.5 ns.
   * - DR8
     - The pairs were read in slot 12, after pair 2 had shared its charge with the reference follower
       input in slot 9, which showed as a 6 mV error.
     - Blocks reference_error in the bench
     - Read each pair in slot 4, after CLKD edge 3 and before any selector closes.
     - The references bench reads the three pairs in slot 4 with the followers attached.

Second review
-------------

A second reading of the plan against the specification, with no simulation, gave three more cases.
Each held for the plan as written. The table keeps them in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR9
     - The plan set the trim target at t_lead less the lag. With 25 ns of lead and 2 ns of lag, the
       switch opens 2 ns before the instant and the pair holds REFCLK from 2 ns before that, so every
       level is 4 ns early: L1 2.4 mV and L3 5.8 mV high. At -3% amplitude the L1 line of the budget
       grows from 3.0 to 5.4 mV against the 4.8 mV allowance.
     - Blocks model_ramp at -3%, costs reference_error margin
     - The target is t_lead plus the lag, in the plan's timing and in the trim procedure. The first
       references run had already shown the wrong sign (see DR2).
     - The trim unit test that picks code 12 for a 2 ns lag and code 9 when the lag's sign is
       swapped, and the references bench's signed level errors.
   * - DR10
     - The specification wants the four-capacitor scheme to cancel follower and comparator offset,
       but the plan cancels only the followers. The comparator's input pairs (1.5 mV sigma at the
       follower inputs) stay, and pass the 2 mV row. At -3% amplitude 3.0 of the 4.8 mV are spent,
       so 1.8 mV remain, 1.2 sigma: more than one part in ten misses 0.4 LSB while every row passes.
     - Costs yield, hidden by the gated rows
     - Put the comparator's input devices inside the auto-zero loop, so that each C_AZ also stores
       its input device's threshold, and add three sigma of the remaining offset to v_os in the
       model's gated rows.
     - Not built yet, and listed as open. The offset bench's after_mv (1.24 mV sigma on the first
       cut) shows the offset that remains. The model rule waits for the model.
   * - DR11
     - Every bench trimmed again at its own supply and temperature, but a part is trimmed once and
       keeps its code. The starved stages ramp at a current set by IBIAS to a trip point near half
       the supply, so the delay follows the supply, and no budget line held that drift.
     - Hides a sampling-instant error in every trimmed row
     - Trim once on each process corner at 1.2 V and 27 C, keep the code at the corner's supply and
       temperature in the references and transition benches (and the model), and add the drift to
       the budget.
     - The references and transition benches print trim_vdd and trim_temp with the code they use.
       The drift they expose is in the design notes and is listed as open.


Second review
-------------

Version 2 of the plan answered what the first cut measured, and was reviewed the same way. The five
faults below were each shown by a worked case and fixed in the plan. No limit of the specification
was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR12
     - With one shared tail, the devices that carry the current at a threshold depend on the level.
       At ±L1 the threshold error is the mismatch of the two conducting devices, about 1 mV sigma at
       the follower inputs, which a zero-input offset decision cannot see.
     - Blocks model_ramp and transition_22p5 on real parts
     - Two matched current-source tails, one for the devices on SP and RP and one for SN and RN, with
       the gates' auto-zero bias low enough for the upper tail's headroom at 1.08 V and -40 C. The
       input devices keep their area.
     - The offset_levels bench (`make offset-levels`, signoff/mismatch/mismatch.toml, outside CI)
       searches after the offset code at zero, ±L1 and ±L3 (after_mv, after_l1_mv, after_l1n_mv,
       after_l3_mv, after_l3n_mv), 30 seeds at tt, with rows of 0.3 mV sigma. These searches were
       part of the offset bench until they were moved out of CI for their cost (87 of its 94
       transients). The 30-seed run on the schematic
       (`signoff sim signoff/phase_adc.toml offset --corner tt`, the circuits and ranges of commit
       bf5daef) gave sigmas of 0.136 mV at zero, 0.129 and 0.165 mV at +L1 and -L1, 0.132 and
       0.148 mV at +L3 and -L3, against the 0.3 mV aimed at. Their means (0.16, -0.11, 0.43, 0.06
       and 0.26 mV) lean with the level by about 0.2% of it, the gain ratio's share.
   * - DR13
     - A C_AZ shrunk with the comparator freezes 0.6 mV rms of kT/C on the gates, and a one-step sign
       loop with 0.3 mV steps against 0.72 mV of decision noise wanders by 0.4 mV rms.
     - Costs margin
     - C_AZ stays 2.3 pF. An up/down counter of ±4 ahead of OFS.
     - The logic bench checks the search and the counter against its reference model, with an offset
       drawn at every reset and a decision noise below one step, and requires the search to end
       within two steps of balance. The comparator_noise bench of the comparator's own configuration
       runs .noise on the zero-input decision and works the wander of the ±4 counter from it with a
       Markov model (schematic, at the gates): 0.274, 0.223 and 0.318 mV rms of decision noise and
       0.081, 0.063 and 0.096 mV rms of wander at tt, ss_cold and ff_hot, about 0.10, 0.08 and
       0.12 mV at the follower inputs against the 0.1 mV aimed at (a stretch row, ofs_wander).
   * - DR14
     - 63 steps spanning ±8 mV need steps of at least 0.254 mV, and a step set by the supply moves
       ±10% with it, so the span or the step limit fails at one end of the supply range.
     - Costs margin
     - OFS[6:0], steps of 0.1 to 0.2 mV at the follower inputs at every corner and supply, span at
       least ±6 mV, monotonic, segmented top bits.
     - The ofs bench of the comparator's own configuration finds the thresholds of ten codes at
       every corner and at 1.08, 1.2 and 1.32 V on the extraction, with rows for monotonicity, the
       smallest and largest step and the span. The span passes everywhere (6.5 to 10.5 mV each way
       at the gates) and every row holds at tt, but each bit's long source was trimmed to its weight
       at tt and the kit's width offset moves with the corner, so the smallest step is 0.072 mV at
       ss_cold and -0.21 mV at ff_hot and the largest 0.235 and 0.286 mV there (listed). Under
       mismatch a 30-seed comparator_offset run on the extraction saw steps of 0.033 to 0.190 mV;
       the ofs bench with 30 seeds in signoff/mismatch/mismatch.toml (outside CI) has a row for a
       monotonic code in every sample. A planted fault reverses the OFS bus.
   * - DR15
     - VCM was allowed ±50 mV while the inputs sit at 0.9 V, so the gates sit up to 31 mV higher in
       conversion than in auto-zero, and about 0.5 mV sigma follows that no loop sees.
     - Costs margin
     - VCM within ±10 mV of the I/Q common mode, a 0.3 mV line in the L1 budget.
     - The offset_levels bench repeats the search with VCM at 0.89 and 0.91 V (after_vcm_low_mv,
       after_vcm_high_mv). In the same 30-seed run they read 0.154 and 0.165 mV sigma (means 0.16
       mV), against 0.136 mV with VCM at 0.9 V.
   * - DR16
     - 40 s per simulated microsecond and 15 minutes a run put CI at 45 minutes, with no stated means
       of reaching the 30 minutes aimed at.
     - Other
     - Measure where the time goes, cut it, run long records as segments side by side, list the
       longest bench first.
     - The README's cost figures: 150 s per simulated microsecond at tt with the first-cut delay,
       80 s with the gated delay of fewer devices, 120 s once the two-tail comparator with its
       offset code is in, 61 s with ngspice's truncation-error factor kept at 7 under the
       cosimulated logic and transistor-level switch drivers, and about 67 s on a loaded machine
       with the comparator of half the devices and its extraction in place, against the 40 s
       aimed at (listed as whole_macro_cost). Run AB (`.ci/run` on a clean clone of commit 38ada80)
       took 81 minutes on 8 cores (602 minutes of CPU), 40% of it in two offset benches. With
       their searches that no locked row reads moved outside CI, run AC (`.ci/run` on a clean
       clone of dafc213) took 37 minutes 26 seconds (264 minutes of CPU), within the 45 minutes
       asked for and over the 30 aimed at.


Found after the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR17
     - RST_N released 1 µs after the supplies: the biases still charge, the search leaves OFS at a rail.
     - Codes wrong up to 0.5 ms
     - RST_N held low 20 µs after the supplies (README, Timing).
     - make powerup at three corners.
   * - DR18
     - Whole macro at ff_hot: Newton stalls as the delay's fifth detector switches.
     - No figure at ff_hot
     - Current tolerance of 10 pA in every whole-macro deck.
     - function_corners, function_ff_hot; the stopped segments also at half step.
