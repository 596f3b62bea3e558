Design review
=============

The plan of kabru-bank was reviewed before any design work by reviewers who had no part in
it and who worked from the requirements and the plan alone. Each finding below is a failing
case that they showed by hand, with the fix that was folded into the plan and the test or
run that now covers it. A second review of the plan later added two cases, listed after
the table.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - DR-1
     - serious
     - A search that keeps a bit while the decision is unchanged truncates, so it leaves up
       to a whole step of offset (about 5.5 mV of 6 at ff_hot) and never reaches the 3 mV
       stretch row.
     - A half-step unit on each side joins the trim on the trimmed side once calibration
       ends (round_en). The trim word stays sign and three magnitude bits.
     - tests/test_calibration_search.py runs the controller in Icarus against a
       behavioural comparator at 0.02, 0.48, 0.52 and 0.98 of a step in both signs and
       beyond the range. The trim bench's offset_after_mv over 30 samples.
     - Met on the schematic: the controller test passes every case, and the worst offset after trim over 30 samples at tt was 1.98 mV (first-cut CI run of 2026-12-25). On the extracted sense column with 0.52 um trim units the worst offset after trim over 30 samples at tt was 1.77 mV (CI run of 2026-12-26), and at most 2.81 mV at sf_cold and 5.30 mV at ss_cold with thresholds from unresolved bands counted at their unfavourable edge (make trim-mismatch, 2026-12-26). On the compact column it was 1.95 mV at tt (final CI run of 2026-12-26) and at most 3.75 mV over 30 samples at ss_cold, 2.34 mV at sf_cold, 2.94 mV at ff_hot and 2.62 mV at fs_hot.
   * - DR-2
     - serious
     - One minimum gate unit on a bare integrating node moves the offset by 17 to 36 mV,
       and the step follows the input pair's overdrive over corners.
     - About 80 fF of always-on units of the trim device on each integrating node, for a
       step near 4 mV at tt.
     - Trim bench step_mv at all five corners, and a 30-sample run at tt.
     - Met on the schematic at every corner for the nominal sample: 3.91 mV at tt, 2.19 mV at ss_cold, 5.28 mV at ff_hot, 2.88 mV at sf_cold and 4.87 mV at fs_hot (CI run of 2026-12-25). The ratios to tt are 0.56 to 1.35, wider than the plan's 0.73 to 1.27. On the extracted column with 0.52 um units: 3.50, 4.74 and 4.12 mV at tt, ff_hot and fs_hot, and at most 5.59 mV at ss_cold and 4.75 mV at sf_cold, where the thresholds are known only as bands (CI run of 2026-12-26); the ratio of ff_hot to ss_cold measured with midpoints was 2.05; the 30-sample run at ss_cold found the range short on 2 samples (signoff/pending).
   * - DR-3
     - serious
     - Minimum-area pairs give an untrimmed offset sigma of 14 to 16 mV, beyond the trim
       range.
     - Input pair at least 1 um2 a device and each latch pair at least 0.75 um2 a device.
     - Trim bench offset_before_mv and cover_mv over 30 samples.
     - Met at tt on the schematic: worst untrimmed offset 15.5 mV and least cover 12.9 mV over 30 samples (CI run of 2026-12-25). The input pair is now 2 um2 a device to keep the range at ss_cold. On the extracted column (CI run of 2026-12-26, a different draw of the 30 samples) the worst untrimmed offset was 20.7 mV and the least cover 4.1 mV. On the compact column (final CI run of 2026-12-26) they were 9.43 mV and 18.3 mV.
   * - DR-4
     - serious
     - A planted SAE chain one stage pair short is caught by no row, because the bitline
       develops hundreds of millivolts long before SAE.
     - The circuit fault that moves the model is now the 2-weight trim unit written with
       the LSB's device count.
     - The macro bench prints sae_differential_mv at every corner. The
       trim_two_weight_unit fault on trim_step.
     - The macro bench prints the least differential at SAE at every corner: 584 mV at tt, 428 mV at ss_cold, 761 mV at ff_hot, 402 mV at sf_cold and 668 mV at fs_hot (CI run of 2026-12-25). The trim-unit fault gave a step of 7.83 mV at tt on a copy. On the extracted column (CI run of 2026-12-26) the least differential at SAE was 364, 279, 450, 280 and 389 mV, and the fault was caught by trim_step with 6.93 mV at tt, 9.545 mV at ff_hot and 8.31 mV at fs_hot.
   * - DR-5
     - serious
     - With trim bits wired in reverse or the sign reversed, every row still passed,
       because the trim bench and the logic bench each used their own search.
     - The trim bench runs the controller through d_cosim on the transistor sense column.
     - make dr5 applies tests/faults/trim_bits_reversed.patch and
       tests/faults/trim_sign_reversed.patch to copies and runs the trim bench at tt.
     - make dr5 (2026-12-25), sign reversed: 42.4 mV after trim on mismatch sample 23 at tt, so offset_after_trim fails as expected. Bits reversed: 1.13 mV after trim on the same sample, so offset_after_trim does not fail. With the bits reversed the search still lands on 0, 1, 3 or 7 units, which leaves more than 6 mV only for an offset beyond about 19.7 mV at tt, and none of the 30 samples reaches that. trim_step catches it (19.35 mV). Open.
   * - DR-6
     - serious
     - The plan's own figures gave 66 to 82 minutes of CI on 8 cores against an aim of 30,
       with a macro run of 25 to 50 minutes.
     - A 25-minute budget for the macro run, met by solver settings and saved nodes, and
       faults aimed at short benches.
     - make macro-short times a 10-cycle macro run. CPU seconds per bench from one full
       signoff run are listed below.
     - The tt macro run fits its 25-minute budget with 0.3 minutes to spare and the other corners take up to 27.1 minutes, see below. Open.
   * - DR-7
     - minor
     - column_mux had no vdd port for its PMOS wells.
     - vdd added to column_mux.
     - The trim bench's operating point with the bitlines at VDD. LVS once the sense
       column is drawn.
     - Done: every read mux PMOS has its body on vdd, and the drawn column, whose read mux sits in one n-well with the precharge devices and their taps, matches its schematic in LVS (signoff run signoff/sense_column.toml).

Cases of the second review
--------------------------

The second review worked two further cases through the plan.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Case
     - Fix
     - Test or run, and state
   * - A row decoder that ignores ra[3] (so rows r and r + 8 are one row), a one-word
       memory, or swapped data bits would all pass a pattern that writes the checkerboard
       everywhere, reads it all and repeats with the inverse, because every word holds
       0000 or 1111.
     - The macro pattern writes the checkerboard to every word, then in ascending order
       reads each word and writes its inverse, then reads every word, and ends with four
       one-hot words written and read back.
     - scripts/macro_bench.py types out that order into benches/macro.sp. Held for the plan. Fixed, and the pattern runs with zero bit errors at every corner (CI run of 2026-12-25).
   * - A trim code found at one supply and temperature extreme leaves more than 6 mV once
       the part moves to the other, because the step follows the input pair's overdrive
       while the threshold offset stays put.
     - Measure the offset with the code frozen from the opposite extreme, on the same
       process and mismatch sample, and enlarge the input and latch pairs until it stays
       within 6 mV.
     - make trim-drift runs scripts/trim_drift.py outside CI. Held. scripts/trim_drift.py on five seeds (11 to 15) at tt process gave a worst residue of 12.03 mV (seed 13, calibrated at 1.62 V and -40 C, measured at 1.98 V and 105 C), 6.03 mV over the limit, and 5.23 mV the other way. The step follows the input pair's overdrive about 2.4 times from cold to hot while the threshold offset barely moves, so larger pairs do not mend it. It needs a recalibration after a supply or temperature change, or a trim whose step is a voltage (a binary-weighted auxiliary input pair). Open, and listed in signoff/pending.

Findings of the review of the drawn-column plan
-----------------------------------------------

The later parts of the plan (drawn sense column, model, logic and flow, calibration drift, CI
budget) were read by a reviewer who had no part in them, working from the plan, the project
and the sign-off tool's help, with hand estimates and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - LR-1
     - serious
     - A common-centroid input pair in one diffusion row (A B B A on a shared tail) ends on
       two drains of A, about 3.7 fF of systematic imbalance, and extraction adds wiring that
       shrinks the trim step and range.
     - Pairs in two-finger units, drains inside, dummies at the row ends and in the
       schematic, fixed load trimmed for the extracted wiring.
     - The extracted column's offset with mismatch off at every corner, its extracted
       capacitances in the design notes, and the trim bench over 30 samples at ss_cold and
       sf_cold on the extracted column.
     - Open in part. The pairs are two-finger units of single-finger devices drawn A A B B
       over B B A A, because sixteen fingers and two dummies do not fit one 16 um row, and
       the whole amplifier is mirror-antisymmetric. The fixed load went from eight to two
       units a side, and the trim units from 0.42 um to 0.52 um for the range at ss_cold.
       Offset with mismatch off is 1.6 to 2.4 mV at the five corners (trim bench, nominal
       sample, 2026-12-26), above the plan's 1 mV. The 30-sample runs on the extracted
       column (make trim-mismatch, 2026-12-26) fell short on sample 22 at sf_cold, by
       0.59 mV, and at ss_cold on samples 13, 17, 22 and 27, which kept at most 5.30 mV after trim
       (design notes, Trim range at ss_cold).
   * - LR-2
     - serious
     - Dropping the four children from the cell list once the column is drawn leaves the
       benches that instantiate them without subcircuits, and the core's 10 fF wire loads
       count the extracted wiring twice.
     - Children stay listed with schematics, sense_column added with its layout and named in
       the trim bench, core wire loads cut to the part outside the columns.
     - CI itself: every configuration runs and the faults check passes.
     - Done in signoff/kabru_bank.toml and circuits/kabru_core.spice (2.2 fF a net for about
       15 um of feed).
   * - LR-3
     - serious
     - A trim-unit fault that patches only the schematic leaves the extracted column whole, so
       trim_step passes and the faults check fails; the layout fault has the same trap.
     - Both faults patch the layout script and rebuild the GDS with make layout.
     - The faults check of both configurations in CI.
     - Done: tests/faults/trim_two_weight_unit.patch patches circuits/sense_amp.spice and
       layout/sense_column.tcl, and tests/faults/input_dummy_gate_on_sa_in.patch the layout
       script, both with build = "make layout".
   * - LR-4
     - serious
     - A fixed JOBS=4 on a 2-core machine runs four macro runs on two cores, past the bench's
       limit, and the whole run needs about 260 CPU minutes against CI's 120 on 2 cores.
     - JOBS from the core count and free memory, macro CPU cut by solver settings and saved
       nodes, every bench's CPU time recorded, sum under 190 minutes.
     - CPU seconds of every bench from one CI run, below and in the design notes.
     - Open. JOBS follows the core count and the free memory (the CI run of 2026-12-26
       ran on 8 cores and about 23 GB). That run took 17,475 CPU s (291 CPU minutes,
       measured around the whole of bash .ci/run) and 71 minutes, of which the six macro runs
       took 9,358 s of ngspice time. The sum is missed against 190 minutes. Solver settings
       and saved vectors saved about 1% (design notes, CPU time).
   * - LR-5
     - minor
     - With rst_n low from time zero and released before the first clock edge, Icarus sees no
       reset edge and every output stays unknown.
     - The reset test models power-up with rst_n unknown, then low, then released.
     - logic.reset_unknowns, from benches/reset_tb.sv run by the logic bench.
     - Done: the reset test starts with rst_n unknown at time zero, drives it low at 1 ns and
       releases it at 3 ns, before the first clock edge at 5 ns, then resets after
       calibration and during it; 29 check points, no output unknown (signoff sim, logic
       bench, 2026-12-25). A second controller held low from time zero is printed as a note
       and shows all 18 outputs unknown, as the finding says.
   * - LR-6
     - minor
     - A tracking step in write cycles would see the written column's write bitline swing
       beside its read pair.
     - A tracking mode needs its own idle cycle with precharge and equalize on.
     - None until the mode is built.
     - Open: trim_drift stands in signoff/pending.

Findings of the review of the first cut
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - FC-1
     - minor
     - The array's comment and the design notes blamed ports past the 100th; the cause is a
       port named like a parameter (vdd) on a subcircuit of more than 100 ports.
     - Correct the comment and the note.
     - A pytest case that fails when a subcircuit in circuits/ has more than 100 ports.
     - Done: scripts/array.py (so circuits/array.spice) and the design note give the cause, reproduced with small resistor decks on 2026-12-25: inside another subcircuit an instance loses its 100th and later nodes whose names are parameters' (vdd). tests/test_port_count.py fails on any subcircuit in circuits/ with more than 99 ports, since a 100-port one with vdd last fails too.
   * - FC-2
     - serious
     - A trim code found at 1.62 V and -40 C leaves 12.03 mV at 1.98 V and 105 C.
     - The datasheet gives the drift window and the recalibration rule; the idle-cycle
       tracking mode is the design fix.
     - scripts/trim_drift.py (make trim-drift and make trim-drift-window), its table in the
       datasheet (Trim drift).
     - Open by design: the datasheet gives the window, measured on 5 samples at tt on the
       schematic (2026-12-25). A code found at 1.8 V and 27 C held 6 mV over the whole range
       (worst 5.09 mV) with 0.42 um units, and misses only at 1.98 V and 105 C (7.22 mV)
       with the 0.52 um units (2026-12-26); every condition within 0.09 V and 67 C of its calibration point
       held. Found at 1.62 V and -40 C, a code leaves up to 14.60 mV at 1.98 V and 105 C (15.89 mV with 0.42 um units), so
       trim_drift stays in signoff/pending until the tracking mode is built.
   * - FC-3
     - serious
     - Which of the 30 samples each trim-wiring patch fails was not recorded.
     - Run both patches over the 30 samples at tt.
     - make dr5.
     - Done outside CI with make dr5-mismatch (schematic, 30 samples at tt, 2026-12-25). Bits reversed: no sample over 6 mV after trim (worst 5.20 mV, sample 13), caught by trim_step (18.95 mV on the nominal sample). Sign reversed: all 30 samples over 6 mV after trim (27.67 to 43.40 mV), trim_step passes (3.97 mV). Rerun on 2026-12-26 with the compact column's devices: bits reversed at most 2.18 mV after trim and 21.77 mV step, sign reversed 32.5 to 41.3 mV after trim and 4.53 mV step. dr5_bit_order stays in signoff/pending.
   * - FC-4
     - minor
     - The non-discharging input drops by about 0.5 V when SAE fires, and the trim bench's
       driven inputs give the offset of a driven input, not of a floating bitline.
     - Measure the kickback and the floating-input offset on the extracted column at tt and
       ss_cold.
     - make kickback.
     - Measured with make kickback on the extracted column with the output shields and 0.42 um trim units, nominal sample (2026-12-26). Kickback on the higher input 285 mV at tt and 235 mV at ss_cold, reached after the latch has decided. Floating and driven thresholds fell in the same 0.19 mV bracket at tt (2.04 to 2.22 mV). At ss_cold probes between about 0.7 and 2.8 mV were still unresolved 2.95 ns after SAE, so the floating offset there is known only to lie in that band, and make kickback exits with an error. The trim bench now reads the latch outputs, so such probes no longer count as decisions.
   * - FC-5
     - minor
     - benches/timing_check.sp measures delays with td and no end time, and holds no row.
     - Bound each measure to its cycle and give it rows, or move its figures to the datasheet.
     - The rows precharge_off_before_word_line, sae_after_read_word_line and
       word_line_off_before_precharge of signoff/kabru_bank.toml, at every corner.
     - Done: scripts/timing_check.py writes each delay as two crossings found between 1 ns
       before its own clock edge and the next edge, so a missing event fails the measure.
       The bounded deck gave the same figures as before at tt (signoff sim, 2026-12-25,
       extracted column): precharge released 311 ps ahead of the word line, SAE 419 ps after
       RWL, word lines off 179 ps before precharge.
   * - FC-6
     - serious
     - Only the trim has mismatch samples, only at tt, and no crossing has run.
     - Bit-cell rows over 30 samples at their binding corners, the trim over 30 samples at
       four corners, and every block's shortest bench and the macro at the three crossings.
     - make crossings and make trim-mismatch outside CI; the rows read_snm_mismatch, write_margin_mismatch and half_select_disturb_mismatch of signoff/kabru_bank.toml in CI.
     - Done on the schematic (2026-12-25): every block and the macro met every row at the three crossings; over 30 samples the least read SNM is 428 mV (sf_cold), the least write margin 589 mV (ss_cold) and the largest disturb 72 mV (fs_hot), now rows in CI; the trim over 30 samples at ss_cold, sf_cold, ff_hot and fs_hot left at most 2.80 mV after trim with at least 2.23 mV of range to spare (ss_cold). On the extracted column (0.52 um trim units, 2026-12-26) the 30-sample runs at ss_cold and sf_cold were all measured: the range fell short on 1 sample at sf_cold and on 4 at ss_cold, with thresholds from unresolved bands counted at their unfavourable edge (sense_column_cold_mismatch in signoff/pending).
   * - FC-7
     - minor
     - At ff, 1.98 V and -40 C the macro run costs about 3.4 times tt's CPU time and does not
       finish within the bench's 50 minutes.
     - A limit that fits, or solver settings that hold there, for the crossing runs.
     - The crossing runs of FC-6.
     - Done: make crossing runs the macro from a copy of the configuration with minutes = 150, never a shorter pattern. The ff 1.98 V -40 C run took 3,921 CPU s (66 minutes), 2.6 times the tt run.

Findings of the review of the drawn column and of the later plan
----------------------------------------------------------------

The first drawing of the sense column was read as at a design review, with one CI run and
trim runs on held-out mismatch draws at ss_cold (findings CR). The plan for the cold corners,
the compact column, noise and the tracking mode was then reviewed by a reviewer who had no
part in it (findings RV). The architecture's sections Compact sense column, Trim range at
the cold corners, Noise, Idle cycles and background tracking and CI budget hold the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - State
   * - CR-1
     - serious
     - The first drawing was 16.2 um by 195.7 um, and its trunks put about 38 fF on each
       integrating node and 37 fF on each output, so a 2 mV decision took 4.8 ns at ss_cold
       against a 3.1 ns window.
     - The compact floorplan, with the integrating nodes' total held by fixed load.
     - Extracted size and node capacitances, latch_study at ss_cold on the extracted column,
       the trim bench at ss_cold, flow/arrival.sh -40.
     - Done for the size and the latch: 16.0 um by 54.8 um, 20.0 fF of wiring on each
       integrating node and 16.8 fF on each output, and 2 mV resolved in 1.75 to 2.26 ns at
       ss_cold (4.77 ns before), on the compact column before its inputs were isolated
       (CR-8), which made it 59.2 um tall with 20.8 fF on each integrating node. The plan's
       wiring targets (15 fF and 10 fF) are missed and stand in signoff/pending
       (sense_column_wiring). In the macro at ss_cold and -40 C one of the four calibration
       decisions still stays unresolved in the 3 ns window (calibration_cold_unresolved),
       which the chip-enable work addresses.
   * - CR-2
     - serious
     - layout/sense_column.tcl assigned metal3 tracks and metal4 trunks by program.
     - A placed cell: device calls, placements and wires as coordinates.
     - Reading the script, and the column's height.
     - Done: the script places every device and wire at coordinates written in it, and draws
       the right half of the amplifier from the left half's coordinates mirrored. The column
       is 59.2 um tall.
   * - CR-3
     - serious
     - The range missed the untrimmed offset on 4 of 30 samples at ss_cold and on 1 at
       sf_cold.
     - Size from the measured shares of the spread and the measured ratio of the ss_cold range
       to the ff_hot step.
     - 30 mismatch samples of the trim bench at ss_cold, sf_cold, ff_hot and fs_hot on the
       compact column.
     - Done: with the inputs isolated the range covered all 30 samples at ss_cold (least
       cover 7.37 mV, worst untrimmed 8.32 mV, at most 3.75 mV after trim through every
       column), at sf_cold (12.97 mV, 8.44 mV, 3.75 mV) and at fs_hot (24.33 mV, 9.55 mV,
       2.42 mV) and at ff_hot (27.92 mV, 9.67 mV, 2.15 mV), signoff sim trim with --samples
       30, extracted, 2026-12-27.
   * - CR-4
     - serious
     - No noise figure exists for the amplifier.
     - The Noise plan of the architecture.
     - .noise estimate at tt and ss_cold, and a noisy trim run over 30 samples at tt.
     - Done as an estimate: 438 uV rms at tt and 364 uV at ss_cold, referred to the
       amplifier's held inputs (make noise, extracted, 2026-12-27). The noisy trim run was
       made on the column before its inputs were isolated, with the estimate of then
       (678 uV): the code changed on 6 of 30 samples at tt and the worst offset after trim
       went from 1.95 mV to 2.68 mV (make trim-noise, 2026-12-26). It was not rerun.
   * - CR-5
     - serious
     - Every cycle after cal_done is an access, so a tracking mode has no cycle to run in.
     - A chip-enable pin whose idle cycles host the tracking decisions.
     - The tracking bench and the logic bench's rule cases.
     - Open: the chip-enable pin and the tracking mode are not built, and trim_drift stays in
       signoff/pending.
   * - CR-6
     - minor
     - The locked rows alone cost about 250 CPU minutes against a budget of 190.
     - Drop only work that no row judges, give every new bench a line in the budget, and
       record the sum as a miss while it stays over.
     - The CPU table of each final CI run.
     - Open, recorded as a miss: the final CI run took 16,536 CPU s (276 CPU minutes), of
       which the six macro runs took 8,964 s and the trim bench, now through every read-mux
       column, about 3,770 s. The design notes' CPU time section gives the table, and
       ci_cpu_budget stands in signoff/pending.
   * - CR-7
     - minor
     - Neither the README nor the datasheet said why no stability or start-up row applies,
       and the datasheet gave no area.
     - Say it once in the datasheet with the drawn column's area and the macro's estimated
       footprint.
     - Reading the datasheet.
     - Done: the datasheet's Layout and area section.
   * - RV-1
     - serious
     - SAE falls with the clock's falling edge, so moving the controller's sampling edge gives
       a decision no more time.
     - Hold SAE to the next rising edge in calibration and idle cycles, two cycles a
       decision.
     - A timing_check row for SAE's high time, flow/arrival.sh -40, the ss_n40C_1v60 flow row.
     - Open: part of the chip-enable work, not built. The compact column resolves 2 mV in
       1.75 to 2.26 ns at ss_cold, but the trim bench's 3 ns window still leaves bands of 1 to
       2 mV there.
   * - RV-2
     - serious
     - A probe code loaded at the rising edge has too little time to settle before SAE.
     - Load each probe code at a sampling edge and hold it until its idle cycle.
     - The tracking bench at ss_cold and ff_hot, the logic bench.
     - Open: part of the tracking work, not built.
   * - RV-3
     - serious
     - The plan's range at ss_cold rested on step ratios, not on the measured range.
     - Hold the ff_hot step at 5.4 mV and keep the worst untrimmed offset at ss_cold near
       15.5 mV or less over both tails.
     - make trim-mismatch at ss_cold and sf_cold, and trim_step at ff_hot on the nominal
       sample.
     - Done on the nominal sample and the 30 cold samples: the ff_hot step is 5.46 mV,
       0.06 mV over the plan's 5.4 mV and within the 6 mV limit, and the worst untrimmed
       offset at ss_cold is 8.91 mV against the plan's 15.5 mV. Over 30 samples at ff_hot with every
       sample's step bisected the largest step was 5.66 mV (sample 30), under the 6 mV
       limit.
   * - RV-4
     - serious
     - Less wiring on the integrating nodes would raise every step by about a quarter.
     - Fixed load of the trim units' device in place of the wiring removed.
     - signoff run signoff/sense_column.toml, the trim step at every corner.
     - Done: eight fixed units of 2.1 um a side (two before) with 20 fF of wiring in place
       of 38 fF set the largest step at 3.92 mV at tt and 5.46 mV at ff_hot on the nominal
       sample. The node totals were not measured separately; the step is the figure that the
       load sets.
   * - RV-5
     - serious
     - The CPU floor of the plan did not follow, and new benches add time.
     - A line in the budget for every bench, and the sum recorded as a miss while over.
     - The CPU table of the final CI run, per bench.
     - Open, recorded as a miss: every bench has a line in the CPU table of the final CI
       run (design notes, CPU time), and the sum, 290 CPU minutes, is over the 190 that a
       2-core machine needs. The noise targets run outside CI (62 CPU minutes for make
       trim-noise).
   * - RV-6
     - minor
     - A held decision bit repeats the previous decision when the amplifier has not resolved.
     - A dual-rail decision output, registered twice.
     - A logic bench model that leaves decisions unresolved, and the tracking bench.
     - Open: part of the tracking work, not built.
   * - RV-7
     - minor
     - Read literally on the signed code, the tracking rule runs away for negative codes.
     - Probe on the magnitude with the present sign and flip the sign at magnitude 0.
     - Logic bench cases with negative codes.
     - Open: part of the tracking work, not built.
   * - RV-8
     - minor
     - Two cycles a decision move cal_done, so the fill's first writes would be lost.
     - Move everything timed from cal_done with it.
     - A short macro run that checks the first accepted access.
     - Open: part of the chip-enable work, not built.
   * - RV-9
     - minor
     - A read right after a decision does not see a settled rounded code.
     - Keep the probe code through accesses and drop the claim.
     - The macro idle run.
     - Open: part of the tracking work, not built.
   * - RV-10
     - minor
     - The precharge shunts a noise source placed at the trim bench's inputs.
     - Measure that divider and scale the source.
     - A DC differential at the sources in a calibration cycle.
     - Done: the trim bench measures the divider whenever its noise is on (0.649 at tt,
       0.713 at ss_cold) and scales the source by it.
   * - RV-11
     - minor
     - A limit on the difference of the intp and intn totals is a weak proxy for the mirror.
     - Match each coupling to a switching net with its mirror image, judged by the offset
       with mismatch off.
     - The offset with mismatch off at every corner.
     - Done: 0.47 to 0.76 mV at the five corners (trim bench, nominal sample, extracted,
       2026-12-26), under the 1 mV of the plan, with sae coupling 0.66 fF into intp and
       0.65 fF into intn.
   * - RV-12
     - minor
     - The tracking bench started only from a code found at 1.8 V and 27 C.
     - A tracking point from the code found at 1.62 V and -40 C.
     - The tracking bench.
     - Open: part of the tracking work, not built.
   * - CR-8
     - serious
     - Offset after trim reached 7.66 mV through read-mux columns not used in calibration.
     - Amplifier inputs isolated and held while SAE is high.
     - Trim bench through every column.
     - Done: at most 3.75 mV, every corner.

CPU time
--------

The budget for one macro run is 25 minutes on one thread. A 10-cycle run at tt (the macro
deck cut after 10 cycles, as make macro-short types it out) was run with four sets of
settings:

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU time of the 10-cycle run
   * - ngspice defaults (SPARSE solver, trtol forced to 1 by the XSPICE bridges, 20 ps
       maximum step), and the kit's model cards copied into every instance
     - over 1,285 s, stopped before the run ended; parsing alone took minutes
   * - ngbehavior=hs, KLU, xtrtol=7, 500 ps maximum step
     - 142 s, of which 110 s analysis
   * - as above, with reltol=2e-3
     - 136 s, of which 99 s analysis
   * - as above, with device bypass (kept)
     - 108 s, of which 73 s analysis

The operating point takes about 22 s of the analysis, and the rest of the 10-cycle run
extrapolates to about 22 minutes for the 2,761 ns pattern. These 10-cycle runs still had
the array supply fault of the design notes; after its fix the same 10-cycle run took 92 s
of analysis (140 s in all). In the CI run of 2026-12-25 (bash .ci/run on a clean clone,
four cores) each macro run took 1,483 s at tt (24.7 minutes), 1,579 s at ss_cold,
1,506 s at ff_hot, 1,625 s at sf_cold and 1,526 s at fs_hot, and 1,349 s at tt and 1.5 V.
The pattern cycles cost more than the calibration cycles of the first ten, so the tt run
sits just inside the 25-minute budget and the other corners exceed it by up to 2.1 minutes.
The pattern was not shortened.

Each macro run holds about 3.8 GB, because ngspice keeps a copy of the kit's model cards
for each of the 4,100 device instances. Six macro runs at once do not fit in 24 GB (one
was stopped by the kernel in the first full run), so signoff ran with four cores (make
check, JOBS=4); the Makefile now takes JOBS from the core count and the free memory.

Seconds of each bench in that CI run, summed over its runs. Each run is one ngspice thread,
and the figure is the time from its deck to its last output, which equals its CPU time
when cores are free:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
   * - macro (five corners and tt at 1.5 V)
     - 6
     - 9,072
   * - trim (five corners and 30 samples at tt)
     - 35
     - 3,006
   * - half_select
     - 5
     - 45
   * - write_margin
     - 5
     - 10
   * - snm
     - 5
     - 8

The faults took 291 s and the whole run about 58 minutes, against the 30-minute aim. The
six macro runs need two waves on four cores, and each wave takes a macro run's time.
