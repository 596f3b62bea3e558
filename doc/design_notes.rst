Design notes
============

Each note records a failure met while the first cut was built, with the bench and corner
where it showed, its cause and the change that mended it. Figures are from schematic
transistors, nominal sample, in development runs of the named bench with signoff sim at
the stated corner (or, for the macro, the full signoff runs of 2026-12-25). The
development runs are not kept, and the figures of the design as it stands are those of
the README.

Timing
------

Precharge overlapped the write word line
   The timing check at tt showed pre_n falling 26 ps before WL had fallen at the end of a
   write, with 47 ps of lag in reads and 70 ps of lead at the start. Both edges came from
   parallel paths off the clock and the decode-ready replica, and the loaded wl_en fell
   later than pre_n. Precharge now stays off until three stages after the replica word
   line has fallen, and the word-line phase starts only once pre_n is sensed high (or at
   once in calibration, where precharge stays on). The lead is now at least 262 ps and the
   lag at least 121 ps (ff_hot), and the access time at tt went from 1.69 ns to 1.98 ns.

SAE replica ran fast
   The replica row gate took its enable on the top NAND3 input, while the real row gate
   takes it on the bottom input, next to ground. The replica now matches the real gate.

Sense amplifier
---------------

Offset depended on the previous decision
   With a 1.2 ns reset phase in the trim bench at tt, the threshold moved by more than
   0.4 mV with the previous decision, because the integrating nodes had not settled. The
   reset PMOS devices are now 2 um wide.

Trim step too large at ff_hot
   With 8 fixed-load units the step was 7.0 mV at tt. Raising the load to 17 units of
   w=2.1 brought ff_hot only to 6.29 mV, because the weights were uneven (next note), so
   the largest step stayed well above the average.

Trim weights were not binary
   An off unit's source and drain were held through one 0.42 um device whatever the size
   of its group, and through one or two devices depending on the other bits. Off groups
   followed the falling integrating node, bit 2 weighed more than 4 LSB, and code 0 was
   lopsided (about 1 mV). Each group now has its own select gate and inverter driver, with
   0.42 um a unit on both rails, and the weights lie within 1.03 to 1.13 of the average.

Untrimmed offset beyond the range at ss_cold
   With even weights the step at ss_cold fell to 2.25 mV on average, and the worst of 30
   untrimmed offsets there (18.7 mV) lay beyond 7.5 steps (16.9 mV). The input pair went
   from w=4 to w=8 (2 um2 a device), which brought the worst to 14.7 mV, and the fixed load
   came down from 17 to 8 units a side to bring the step back up. The step now lies
   between 2.19 mV (ss_cold) and 5.28 mV (ff_hot) on the nominal sample.

Benches
-------

Trim bench decisions not monotonic at the cold corners
   At ss_cold and sf_cold the trim bench stopped with a code whose decision never changed
   inside its bracket. ngspice's default relative tolerance (1e-3, about 1.6 mV on a node
   near VDD) let a decision near threshold go either way, and the first decisions after
   the operating point came out up to 2 mV off. The trim decks now use reltol=1e-4, lead
   each run with two decisions that are discarded, and keep the far end of a bracket when
   they widen it.

Controller never left reset in the trim bench
   The controller's reset is asynchronous and acts on an edge. When rst_n rose before the
   first falling clock edge, Icarus never saw reset asserted, and every output stayed
   unknown. The benches now hold rst_n low across at least one falling clock edge, as a
   power-on reset does.

Write-margin bench with a copied write path
   The first write-margin deck carried a hand copy of the write path with wrong widths
   (a 2.0 um pass where the block has 1.5 um, a 2.0 um driver where it has 3.0 um) and no
   other mux columns on wd, and it counted every trial that flipped even where the results
   were not monotonic. It now bisects the word-line level with the real precharge,
   column_mux and write_driver blocks.

Cell measures read unsaved nodes
   The first full macro run at tt ended with 256 failed measures, because the deck's save
   list (kept short for speed) left out the storage nodes that the cell measures read.
   The deck now saves the 256 storage nodes as well, and writes only the traces that the
   post script reads.

Core netlist parse took minutes
   A 10-cycle macro run spent minutes before its first time point, because ngspice copied
   every binned model card of the kit into each of the 4,100 device instances and then
   searched them by name. The configuration now sets ngbehavior=hs, which shares the cards
   between instances. Parse time of the array alone fell from over 100 s to 8 s, with
   identical results on an inverter chain and with independent mismatch draws.

Array supply left unconnected
   The first full pattern run at ss_cold read two of the four one-hot words wrong: the bit
   written to 1 gave under 8 mV at SAE, because neither read bitline of its column fell.
   A 26-cycle run at ss_cold that saved the storage nodes showed every high storage node
   in the array sinking together from 1.62 V to 1.52 V, with no supply current, while a
   single cell held 1.62 V. ngspice's expanded netlist showed the cells' pull-ups on a
   node named {vdd}, not on the supply. ngspice leaves the nodes of a subcircuit instance
   past the 100th unconnected (a 120-node test gave no current into a load on the 121st),
   and the array had 102 ports with vdd and vss last, so all 256 cells shared one floating
   supply net that the initial conditions had charged. At tt the charge lasted through the
   pattern. scripts/array.py now types out a half array of 8 rows (86 ports), and the core
   places two of them. A half array at ss_cold holds a high node at 1.62 V through a
   half-select.

Trim under mismatch, schematic
------------------------------

CI runs the offset rows of the trim bench over 30 fixed-seed mismatch samples at tt
alone, and the trim step at every corner on the nominal sample. ``make trim-mismatch``
runs the trim bench over the same 30 samples (seeds 1 to 30, the draws that CI uses) at
ss_cold, sf_cold, ff_hot and fs_hot, as one ``signoff sim`` run a corner with
``--corner`` and ``--samples 30``. Set TRIM_CORNERS to run other corners. Each corner's
log, which ends with a table of every sample from scripts/trim_summary.py, is kept in
build/trim_mismatch/CORNER.log, and its values in build/trim_mismatch/CORNER/spec/values.csv.
A corner takes about 13 minutes on 3 cores.

The figures below come from ``make trim-mismatch`` of 2026-12-25, on the schematic sense
column. The offset before trim is the threshold at trim zero, and its mean and sigma are
those of the signed threshold over the 30 samples (sigma with n - 1). The largest step is
taken over the 30 samples, while the trim_step row judges the nominal sample alone. The
bench resolves a threshold to 0.2 mV (0.1 mV after trim).

.. list-table:: Trim over 30 mismatch samples, schematic, ``make trim-mismatch``, 2026-12-25 (mV, sample in parentheses)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - sf_cold
     - ff_hot
     - fs_hot
   * - Worst offset before trim
     -
     - 14.00 (23)
     - 14.12 (23)
     - 18.46 (17)
     - 19.04 (17)
   * - Mean offset before trim
     -
     - -0.23
     - -0.26
     - -0.50
     - -0.48
   * - Sigma of the offset before trim
     -
     - 6.50
     - 6.59
     - 8.10
     - 8.29
   * - Worst offset after trim
     - at most 6
     - 1.16 (11)
     - 1.66 (7)
     - 2.59 (28)
     - 2.80 (4)
   * - Least cover
     - at least 0
     - 2.23 (23)
     - 6.59 (23)
     - 19.60 (17)
     - 16.10 (17)
   * - Largest step
     - at most 6
     - 3.00 (11)
     - 3.39 (28)
     - 5.67 (28)
     - 5.58 (28)
   * - Step on the nominal sample
     - at most 6
     - 2.19
     - 2.88
     - 5.28
     - 4.87
   * - Samples that fail
     -
     - none
     - none
     - none
     - none

Every sample met every limit at all four corners, and the offset after trim also stayed
within the stretch limit of 3 mV. The thinnest margin is the cover at ss_cold. Sample 23
there has 14.00 mV of untrimmed offset, and the range exceeds it by 2.23 mV, which is
about one step at that corner. The drawn column will add wire capacitance to the
integrating nodes, which shrinks the step and the range, so run the target again at
ss_cold and sf_cold on the extracted column. At ff_hot and fs_hot the residue after trim
reaches about half a step (2.8 mV against a step of 5.0 to 5.6 mV), and the largest step
over the samples (5.67 mV at ff_hot) lies 0.39 mV above the step of the nominal sample
and 0.33 mV under the limit.

Trim wiring faults over the mismatch samples
   ``make dr5`` applies two deliberate wiring faults to copies of the project and runs the
   trim bench at tt on one mismatch sample. ``make dr5-mismatch`` runs each patched copy
   over the 30 samples at tt instead, and keeps its log in build/dr5_mismatch/PATCH.log.
   A patched copy is meant to miss rows, so the target logs the exit status of signoff
   and fails only when a sample leaves no figures. The table gives the figures of
   ``make dr5-mismatch`` of 2026-12-25, on the schematic.

   .. list-table:: Trim wiring faults over 30 mismatch samples at tt, schematic, ``make dr5-mismatch``, 2026-12-25 (mV)
      :header-rows: 1

      * - Patch
        - Samples over 6 mV after trim
        - Worst offset after trim
        - Samples over 3 mV after trim (stretch)
        - Step on the nominal sample (at most 6)
        - Step over the samples
      * - trim[2:0] in reverse order
        - 0
        - 5.20 (sample 13)
        - 8
        - 18.95, missed
        - 18.50 to 19.42
      * - Sign bit reversed
        - 30
        - 43.40 (sample 17)
        - 30
        - 3.97, met
        - 3.90 to 4.40

   The reversed bit order is caught by trim_step alone. Its offset after trim stays under
   6 mV on every sample, and the stretch limit of 3 mV is missed on 8 samples (1, 2, 4, 5,
   9, 13, 15 and 18). With the weights reversed the search tries 1, then 2, then 4 steps,
   so an offset between 1 and 3 steps keeps only the first and leaves up to 2 steps
   before the half-step rounding (sample 13, 11.07 mV before and 5.20 mV after). The worst
   of the 30 offsets (15.5 mV) lies within 4 steps, so no sample reaches the case of 4 to
   7 steps, which would leave up to 4 steps. The reversed sign is caught by
   offset_after_trim on every sample, with 27.7 to 43.4 mV left after trim, while its step
   and cover are met.
