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
   node named {vdd}, not on the supply. The array had 102 ports with vdd and vss last, so
   all 256 cells shared one floating supply net that the initial conditions had charged.
   At tt the charge lasted through the pattern. scripts/array.py now types out a half
   array of 8 rows (86 ports), and the core places two of them. A half array at ss_cold
   holds a high node at 1.62 V through a half-select.

   The cause is narrower than a port limit. When an instance sits inside another
   subcircuit, ngspice leaves its 100th and later nodes unconnected if their name is also
   a parameter's, and every bench defines vdd as a parameter. This was reproduced with
   small decks of resistors in ngspice 45 on 2026-12-25, outside CI. A wide subcircuit
   with a 1 kohm load from its vdd port to vss and 1 Mohm on every other port was placed
   inside a two-port wrapper, with a 1.8 V source on the wrapper's vdd and .param vdd=1.8,
   and the operating point gave the current into the load:

   .. list-table::
      :header-rows: 1

      * - Ports
        - Position of vdd
        - Load current
      * - 100
        - 99th
        - 1.8 mA
      * - 100
        - 100th
        - none
      * - 101
        - 1st, 2nd, 50th or 99th
        - 1.8 mA
      * - 101
        - 100th or 101st
        - none
      * - 120
        - 1st or 50th
        - 1.8 mA
      * - 120
        - 100th, 101st, 119th or 120th
        - none

   The same decks gave 1.8 mA in every case without the parameter (101, 102 and 120
   ports), with the wide subcircuit placed at the top level, and with the wrapper's node
   named rail instead of vdd. With ngbehavior=hs the 100-, 101-, 102- and 120-port decks
   gave the same results as without it. Every block is placed inside the core, so
   tests/test_port_count.py fails on any subcircuit in circuits/ with more than 99 ports.

First drawing of the sense column
---------------------------------

The sense column was first drawn with trunks the height of the array, 16 um by 198 um. The
compact column (Compact sense column, below) replaced it; this section records what the
first drawing taught. The figures in this section are from the extracted layout (capacitance only) unless they say
otherwise. They come from development runs of 2026-12-25: ``signoff run
signoff/sense_column.toml --only drc,lvs,pex`` for the extraction, and ``signoff sim
signoff/kabru_bank.toml trim --corner CORNER --samples 0`` (nominal sample, no mismatch) for
offsets and steps. The development runs are not kept.

First extraction: 127 mV of offset
   With the first drawn column, the trim bench at tt found the threshold at 127 mV with
   mismatch off. The sense enable's trunk ran beside the sa_inb trunk for most of the
   column's height, so SAE coupled 5.2 fF into sa_inb against 0.8 fF into sa_in, and its
   edge kicked the two inputs apart. SAE now runs on the centre line, and the input,
   integrating and output nodes take fixed, mirrored trunk places.

Rows and tracks not mirrored
   With SAE centred the offset was still 16.8 mV at tt. The latch rows were drawn A B B A,
   which maps each pair onto itself under a mirror, so intp and intn had different track
   lengths and neighbours, and a net crossing the centre line took two tracks with
   different neighbours. The amplifier is now drawn mirror-antisymmetric: every row, read
   right to left with intp and intn, outp and outn, sa_in and sa_inb exchanged, is itself,
   so the pairs are A A B B over B B A A. Each matched net is routed as two halves with a
   trunk on its own side and one bridge between them, so no track carries one across the
   centre, and the precharge and mux rows follow the same rule with column c mirrored onto
   column 3 - c. A 0.5 um gap at the centre of the nfet latch rows keeps intp and intn apart
   so that they can share a track. The offset with mismatch off came down to 0.23 mV at tt
   with the eight fixed-load units a side of the schematic.

Trim step shrank with the wiring
   The extraction adds about 35 fF of wiring to each integrating node, so the step at tt
   fell from 3.91 mV (schematic) to 2.80 mV, and the range at ss_cold would no longer have
   covered the worst untrimmed offset of the schematic's mismatch run. The fixed load went
   from eight units a side to two, which set the step at 3.83 mV at tt and 5.10 mV at ff_hot.
   The larger latch of the next note adds its sources to the integrating nodes, and the step
   then fell to 3.06 mV at tt, 4.23 mV at ff_hot and 3.48 mV at fs_hot. The 0.52 um trim
   units of Trim range at ss_cold set it at 3.50 mV at tt and 4.74 mV at ff_hot.

Decisions held over at the cold corners
   At ss_cold and sf_cold the trim bench stopped with brackets in which the decision never
   changed. Both output nodes stalled near 0.75 V, where neither latch pair has much
   overdrive at 1.62 V and -40 C, and with about 27 fF of wiring on each output node the
   latch needed more than 2 ns to resolve a 10 mV input. An unresolved amplifier leaves the
   SR latch holding the previous decision, so the bench read the previous cycle's answer.
   Three attempts were made, each recorded here:

   1. Latch pairs from 2.52 um to 5.04 um a device: a 10 mV input resolved about 1.5 ns
      after SAE at ss_cold, a 5 mV input did not within 2.1 ns.
   2. Latch pairs to 10.08 um a device (eight fingers of 1.26 um), integrating-node resets
      from 2 um to 4 um, output-node resets from 1 um to 2 um, output inverters, SR latch
      and first driver stage at twice their width: an 8 mV input resolved within 2 ns, and
      the decisions still depended on the previous one within about 5 mV.
   3. The trim bench's SAE window set to what the macro gives at ss_cold (timing_check at
      ss_cold, schematic: SAE 2.46 ns after the clock in a read and 1.88 ns in a
      calibration cycle, so about 2.5 ns and 3.1 ns before the falling edge): 3.0 ns in the
      measurement cycles, a 100 MHz calibration clock with SAE 1.9 ns after the edge. The
      threshold at code 0 then agreed from either side within 5 mV, but the searches at
      codes of large magnitude still found no decision change.

   4. The latch pfets at the minimum length (0.15 um in place of 0.3 um, schematic and
      layout, dummies with them), after the study in Latch resolution at ss_cold. The
      column passed DRC and LVS. In a 12-cycle macro run at ss_cold with the latch outputs
      saved (flow/arrival.sh, extracted column, nominal sample, 2026-12-25) every
      calibration decision of the four amplifiers resolved, the sign decision 3.50 ns after
      the clock edge. But the trim bench over the 30 samples at tt (``signoff sim
      signoff/kabru_bank.toml trim --corner tt -j 3``) gave sample 7 an offset of 31.1 mV
      before trim and 9.86 mV after, with the range 9.7 mV short of it, because the short
      pfets' mismatch reaches the input through the latch. The change was taken back.
   5. The latch pfets at 0.2 um, on a copy. The trim step at ss_cold could be measured
      (3.48 mV), but over the first 16 of the 30 samples at tt sample 16 had 20.9 mV before
      trim and the range exceeded it by only 0.41 mV (16.8 mV and 4.4 mV at worst with
      0.3 um), so it was not taken either. The run was stopped there.

   The same runs showed that the trim bench itself made the cold corners worse. It changed
   the trim code at the start of each measurement cycle and fired SAE 1.6 ns later, and at
   ss_cold and sf_cold the steering of the 8-unit group had not settled by then. Probes at
   ss_cold (latch pfets at 0.15 um) with codes alternating between cycles decided wrongly
   in 6 of 14 cycles with 1.6 ns and in none with 3.0 ns, and every code's threshold then
   fell in line. The macro gives the trim about 7 ns, from the falling edge to the next SAE.
   The bench now fires SAE 3.0 ns after the code changes, in 6.2 ns cycles. With the latch
   as drawn (0.3 um) that gave a trim step of 2.96 mV at sf_cold, the first figure there on
   the extracted column, while at ss_cold the bench still stopped on an undecided bracket
   end (code -6), since a 2 mV input there took about 5 ns to resolve.

   The longer cycles also moved the figures of the trim-unit fault. In the final CI run of
   2026-12-25 the patch gave a step of 8.44 mV at ff_hot, 7.05 mV at fs_hot and 6.03 mV at
   sf_cold, but 5.97 mV at tt, just under the 6 mV limit (6.09 mV with the 4.8 ns cycles),
   so the fault is now caught only at the hotter and skewed corners.

   With the longer cycles, ``make trim-mismatch TRIM_CORNERS=sf_cold`` (extracted column,
   30 samples, 2026-12-25) measured 25 of the 30 samples. The other five (samples 1, 3, 5,
   7 and 28) stopped on an undecided bracket end, as at ss_cold. On the 25, the offset was
   at most 15.06 mV before trim (sample 23) and 1.86 mV after, the range exceeded the
   untrimmed offset by at least 1.76 mV (sample 23), and the largest step was 4.30 mV.

   6. A vss trunk between the outp and outn trunks of each half (kept). The two output
      trunks of a half ran side by side at the 0.7 um trunk pitch for about 31 um, and
      Latch resolution at ss_cold found that their coupling cost about 2.5 ns there. The
      shield takes the place of outn's trunk, and outn, intn and intp move one place out
      (layout/sense_column.tcl, fixed places). The output trunks stay mirrored and neither
      is placed beside the far integrating node. Extraction (``signoff run
      signoff/sense_column.toml --only drc,lvs,pex``, 2026-12-26) gave 4.41 fF from outp to
      outn in place of 10.15 fF, with DRC and LVS clean. On the extracted column, 2026-12-26:

      - ``signoff sim signoff/sense_column.toml trim --corner ss_cold``, nominal sample:
        offset before trim 1.47 mV, after 0.37 mV, cover 9.60 mV and step 3.19 mV, the
        first trim step measured at ss_cold on the drawn column.
      - ``signoff sim signoff/kabru_bank.toml trim --corner tt -j 3``, 30 samples: at most
        15.65 mV before trim and 1.39 mV after (sample 9), at least 4.63 mV of range to
        spare (sample 23), steps 2.83 to 3.39 mV. The nominal sample gave 2.05 mV before,
        0.66 mV after and a step of 2.88 mV. The shield costs no range at tt, unlike the
        short latch pfets of attempts 4 and 5.
      - ``bash flow/arrival.sh -40`` (12-cycle macro run at ss, 1.62 V, -40 C): every
        magnitude decision of the four amplifiers resolved 2.70 to 2.79 ns after the clock
        edge. The sign decision, made at code 0 on the nominal sample's own offset (1.88 mV
        by the trim bench of the next note), was still unresolved at the falling edge
        (calibration_cold_unresolved).

Decisions read from the latch outputs
   With the shields, the trim bench at ss_cold gave figures, but ``make kickback`` at
   ss_cold showed that inputs within about 1 mV of the threshold were still unresolved
   2.95 ns after SAE. The trim bench read only dout, and an amplifier that has not resolved
   leaves the SR latch and dout on the previous decision, so such probes were read as
   that decision. The bench now reads the latch outputs too. A probe counts as decided
   only when outp and outn are half a supply apart and dout agrees, as in
   scripts/kickback.py. An unresolved bracket end is widened outward like a miss, and once
   a round decides nothing inside the bracket, the threshold is taken at the middle of its
   decided ends. At tt the nominal figures did not change (``signoff sim
   signoff/kabru_bank.toml trim --corner tt --samples 0``, 2026-12-26). At ss_cold
   (``signoff run -j 2 signoff/sense_column.toml``, 2026-12-26) the offset before trim went
   from 1.47 mV to 1.88 mV, after trim from 0.37 mV to 0.94 mV, and the step from 3.19 mV to
   1.95 mV. The thresholds at ss_cold are known only to about 1 mV, because the unresolved
   band is as wide as the step there, which is 1.61 mV on average (22.5 mV from code -7 to
   code +7). The same run gave a step of 3.95 mV at ff_hot and passed DRC, LVS, extraction,
   every trim_step row and the layout fault.

Thresholds taken from an unresolved band
   A later reading of the trim bench's logs at ss_cold showed that every one of its 17
   searches there had ended on an unresolved band, 1.7 to 3.8 mV wide. For the inner codes,
   whose first bracket is only about one step wide, no probe inside it ever resolved, so
   their thresholds were the bench's own interpolated guesses and the step at ss_cold was
   not a measurement. The bench now lists each such search in its log, counts a threshold
   from a band at the unfavourable edge of that band (the largest step is widened by half of
   each neighbour's band, the offset after trim is raised and the cover lowered by theirs),
   and fails a search whose band is wider than two steps (8 mV). The figures at tt did not
   change, because nothing stays unresolved there. With the 0.52 um units (``signoff sim``,
   nominal sample, 2026-12-26) the step at ss_cold is now reported as at most 5.59 mV in
   place of 2.31 mV, the offset after trim as at most 1.64 mV and the cover as at least
   10.90 mV. At sf_cold the step is at most 4.75 mV in place of 2.97 mV. Both still meet the
   6 mV limit, but at ss_cold only by 0.41 mV, and the figure there is a bound, not a
   measured step.

   ``make trim-mismatch TRIM_CORNERS=ss_cold`` with the bounds (30 samples, 2026-12-26)
   gave at most 19.34 mV before trim and 5.30 mV after (both sample 22), within the 6 mV
   limit, with samples 8, 22 and 29 above the 3 mV stretch. The range fell short of the
   untrimmed offset on samples 13, 17, 22 and 27, by up to 6.99 mV (sample 22), and the
   largest step bound was 5.86 mV (sample 2). These replace the midpoint figures of Trim
   range at ss_cold below, which were 4.12 mV after trim and two samples short. At sf_cold
   the same run with the bounds gave at most 2.81 mV after trim (sample 13) and a largest
   step bound of 5.01 mV (sample 9), and the range fell short on sample 22 by 0.59 mV, where
   the midpoint figures had covered every sample.

Trim range at ss_cold
   With the latch outputs read, ``make trim-mismatch TRIM_CORNERS=ss_cold`` (30 samples,
   extracted column, 2026-12-26) measured 28 samples. The offset before trim was at most
   14.06 mV and after trim at most 2.34 mV (both sample 23), and the largest step 2.30 mV.
   On samples 21 and 23 the range fell short of the untrimmed offset by 0.79 mV and
   2.29 mV. Samples 3 and 16 stopped on the search's round limit, which was then raised from
   8 to 12 rounds. The trim units are MOS capacitors, whose step at ss_cold (1.61 mV a code
   on average) is 0.41 of ff_hot's, so the range is narrowest where the latch is slowest.

   The units went from 0.42 um to 0.52 um wide, which raises the step by about a fifth at
   every corner. The nominal sample then gave the following (``signoff sim
   signoff/kabru_bank.toml trim --corner CORNER --samples 0``, 2026-12-26):

   ================ ======= ======= ======= ======= =======
   Figure (mV)      tt      ss_cold ff_hot  sf_cold fs_hot
   ================ ======= ======= ======= ======= =======
   Offset before    1.93    1.88    2.40    1.64    2.17
   Offset after     0.31    0.59    0.04    0.47    0.19
   Range to spare   22.8    13.6    31.7    18.6    27.4
   Largest step     3.50    2.31    4.74    2.97    4.12
   ================ ======= ======= ======= ======= =======

   Over 30 samples on the extracted column (2026-12-26), ``signoff sim
   signoff/kabru_bank.toml trim --corner tt -j 4`` gave at most 20.68 mV before trim (sample
   22) and 1.77 mV after (sample 19), at least 4.13 mV of range to spare (sample 22) and
   steps of 3.46 to 3.72 mV. ``make trim-mismatch TRIM_CORNERS=ss_cold`` measured all 30
   samples: at most 19.34 mV before trim, 4.12 mV after (both sample 22) and a largest step
   of 2.61 mV. The range fell short of the untrimmed offset on samples 13 (by 0.74 mV) and
   22 (by 4.38 mV), so the saturated code left sample 22 within the 6 mV limit but above
   the 3 mV stretch. ``make trim-mismatch TRIM_CORNERS=sf_cold TRIM_JOBS=2`` measured all 30
   samples at sf_cold: at most 19.45 mV before trim (sample 22), 2.11 mV after (sample 14),
   at least 0.79 mV of range to spare (sample 22) and a largest step of 3.34 mV. The layout change that widened the units also changed the mismatch
   draw of each sample, so the two sets of 30 are not the same dies. Their spread at tt is
   4.07 mV (one sigma, 0.42 um units) and 4.91 mV (0.52 um units).

   The step at ff_hot keeps 1.26 mV from the 6 mV limit, and over the samples at tt the
   steps spread by up to 7% above the nominal one. Covering sample 22 at ss_cold would take a
   step about 30% larger there, which would take ff_hot past 6 mV. With a 4-bit
   sign-magnitude code and MOS-capacitor units, whose step at ss_cold is under half of
   ff_hot's, the range at ss_cold cannot cover the widest samples while the step holds the
   limit at ff_hot.

Offset with mismatch off
   Before the output shields, the extracted column's offset before trim with mismatch off was
   2.75 mV at tt, 3.22 mV at ff_hot, 3.81 mV at sf_cold and 2.99 mV at fs_hot (final CI run
   of 2026-12-25), and was not measured at ss_cold. With the shields, the latch-output
   decisions and the 0.52 um trim units it is 1.93 mV at tt, 1.88 mV at ss_cold, 2.40 mV at
   ff_hot, 1.64 mV at sf_cold and 2.17 mV at fs_hot (trim bench, nominal sample,
   2026-12-26), still above the plan's 1 mV. The trim removes it with the rest of the
   offset, and it uses up to one step of the range.

   The offset comes from the drawn wiring: the same bench on the schematic sense column
   (``--schematic``, tt, nominal sample, 2026-12-26) gave 0.06 mV. It does not come from the
   selected bitline pair either. On a copy of the trim bench with column 3 selected in place
   of column 0, the threshold at trim zero was +2.05 mV against +1.93 mV, of the same sign.
   Among the extracted capacitances of nets that are mirror images, the largest differences
   on the amplifier's inputs are to the output stage: 0.56 fF from sa_inb to qd against
   0.03 fF from sa_in, and 0.44 fF from sa_in to qb against 0.02 fF from sa_inb. The
   input trunks run through the channels of the SR latch and driver rows, which are not
   mirrored. Keeping the input trunks out of those channels, or shielding them there, is the
   next step. It has not been tried.

Extracted capacitances
   From ``signoff run signoff/sense_column.toml --only drc,lvs,pex`` on the committed
   layout with the output shields (2026-12-26), wiring only: intp 38.2 fF, intn 38.2 fF,
   outp 37.4 fF, outn 37.5 fF, sa_in 31.1 fF, sa_inb 30.8 fF, tail 20.0 fF, sae 24.2 fF.
   Of the output nodes' wiring, 4.4 fF lies between outp and outn (10.2 fF before the
   shields). The column is 16 um wide and 198 um tall (3168 um2), with 629 fF of wiring in
   all.

Latch resolution at ss_cold
---------------------------

The figures in this section come from ``scripts/latch_study.py``, run on 2026-12-25 with the
corner headers that ``signoff sim signoff/kabru_bank.toml trim --corner CORNER --samples 0``
writes (nominal sample). Each deck holds the amplifier's inputs through 1 kohm at VDD with a
small differential, drives SAE through 200 ohm with 0.1 ns edges and 6 ns high, and resolves
10 mV of the opposite sign in the cycle before. The resolve time runs from SAE at half supply
to the latch outputs half a supply apart. Two kinds of deck were run:

- Schematic with coupled wiring: circuits/sense_amp.spice with the extracted wiring of intp,
  intn, outp and outn split by neighbour (10.2 fF from outp to outn, 5.7 fF from each output
  to the far integrating node, 6.6 fF from intp to intn, 3.0 fF from each input to its near
  output, the rest to ground), made exactly symmetric.
- Extracted: the drawn column's extracted netlist (capacitance only), column 0 selected.

You can repeat a run with the header.spice and cells.spice that a trim run leaves in its
folder, for example::

   python3 scripts/latch_study.py --header ss_cold=build/trim_ss_cold/spec/trim/ss_cold/header.spice \
       --coupled --variant base --variant pfet_lvt --mv 1 --mv -1 --out build/latch_study/cures -j 2

``--extracted CELLS`` runs the extracted column instead (``--extracted-pfet lvt`` or ``l015``
changes its latch pfets), ``--ground cwpn`` moves one coupling capacitor to ground,
``--probe`` prints the latch devices' operating points, and ``--threshold`` bisects the input
at which the decision changes (with ``--pfet-shift`` or ``--trim-plus-one``).

Outputs stall in weak inversion
   The stall is slow regeneration, not a stable balance. At ss_cold the latch devices have
   Vtn + abs(Vtp) = 1.82 V against a 1.62 V supply, so near the common mode where both
   outputs meet, both devices of each inverter are in weak inversion. The loop gain there is
   still about 4,700, but the transconductance is so small that the time constant grows
   almost twenty-fold. The integrating nodes have discharged to under 1 mV, and the resets,
   the tail and the SR latch play no part. The nfet current exceeds the pfet current, so both
   outputs creep down by about 20 mV/ns. The table gives the schematic with coupled wiring at
   0.25 mV.

   ================================ ===================== =====================
   Figure                           ss_cold, SAE + 3 ns   tt, SAE + 0.5 ns
   ================================ ===================== =====================
   outp, outn (V)                   0.644, 0.614          0.732, 0.724
   Latch nfet Vgs, Vth (V)          0.64, 0.726           0.717, 0.651
   Latch pfet Vsg, abs(Vth) (V)     0.98, 1.089           1.07, 0.949
   nfet, pfet drain current (uA)    1.8, 0.5              37.7, 29.5
   gm of nfet and pfet, a side (uS) 49                    928
   Loop gain of the pair            about 4,700           about 4,600
   80 fF / gm (ns)                  1.65                  0.09
   Fitted growth time constant (ns) 2.35                  0.14
   ================================ ===================== =====================

Coupling sets how early the stall is reached
   With the wiring lumped to ground (36 fF on each integrating node, 37 fF on each output) a
   1 mV input resolves in 1.35 ns at ss_cold. With the same wiring split by neighbour it takes
   4.71 ns. The coupling slows the first, nfet-driven phase, so the outputs are still only a
   few millivolts apart when their common mode reaches 0.65 V. The table gives the resolve
   time for 1 mV at ss_cold with one group of coupling capacitors moved to ground.

   ========================================== ==============
   Coupling moved to ground                   Resolve (ns)
   ========================================== ==============
   none                                       4.71
   outp to outn (10.2 fF)                     2.16
   outputs to integrating nodes               3.04
   inputs to outputs                          4.81
   SAE to integrating nodes                   4.88
   intp to intn                               4.49
   all of them                                1.43
   ========================================== ==============

   The extracted column has its threshold between 2 and 3 mV at ss_cold. It resolves 2 mV in
   4.77 ns and 3 mV in 5.18 ns, both beyond the 3 ns window, against 0.7 to 0.9 ns at tt.
   Note that 0.1 fF of difference between the intp and intn wiring moved the threshold of the
   coupled schematic by about 1.3 mV at ss_cold.

Cures
   Each change was tried alone on the schematic with coupled wiring. Both signs of 1 mV gave
   the same resolve time within 10 ps. Kickback is the largest departure of the input
   difference from the applied one while SAE is high. Most of it comes after the outputs
   split. Charge is drawn from the supply over one cycle.

   ================================= ========= ======= ======== ================ ===============
   Change                            ss_cold   tt      ff_hot   Kickback (mV)    Charge (fC)
                                     (ns)      (ns)    (ns)     ss, tt, ff       ss, tt, ff
   ================================= ========= ======= ======== ================ ===============
   none                              4.71      0.96    0.635    8.2, 15.7, 22.7  445, 534, 688
   nfet latch L 0.15                 3.12      0.735   0.495    9.9, 19.4, 28.5  425, 505, 637
   pfet latch L 0.15                 1.48      0.54    0.46     17.5, 29.6, 40.0 430, 535, 719
   both latch pairs L 0.15           1.13      0.425   0.355    21.1, 37.1, 50.6 410, 499, 657
   latch pairs 5.04 um               over 6    1.27    0.785    0.4, 11.2, 16.4  326, 466, 608
   tail 12 um                        5.59      0.94    0.59     8.6, 16.4, 23.9  452, 544, 705
   pull-down pair 2 um, 0.2 ns       over 6    1.525   1.01     0.3, 15.5, 22.4  513, 875, 1162
   pull-down pair 0.84 um, 1.0 ns    2.11      0.965   not run  8.1, 15.7        548, 660
   pfet latch pfet_01v8_lvt, L 0.35  0.665     0.54    0.53     22.2, 28.1, 32.4 466, 616, 847
   both pairs LVT                    0.545     0.48    0.49     23.7, 30.5, 35.0 471, 625, 859
   outp to outn coupling to ground   2.16      0.815   0.575
   the same and pfet latch L 0.15    1.06      0.49    0.42
   ================================= ========= ======= ======== ================ ===============

   The pull-down pair pulls both outputs down through two nfets gated by an ideal 0.35 ns
   pulse that starts the stated time after SAE. A 0.84 um pair at 0.2 ns took 5.36 ns at
   ss_cold, and a 0.42 um pair at 0.2 ns and a 2 um pair at 1.0 ns left 1 mV unresolved. A wide pair removes the difference along with the
   common mode, and the pulse would have to track the corner.

   On the extracted column, with only the latch pfet fingers changed and the wiring as drawn,
   the worst resolve time of +1, -1, +3 and +5 mV is as follows.

   ================================= ========= ======= ========
   Latch pfets                       ss_cold   tt      ff_hot
                                     (ns)      (ns)    (ns)
   ================================= ========= ======= ========
   as drawn (pfet_01v8, L 0.3)       5.18      0.89    not run
   pfet_01v8, L 0.15                 1.79      0.77    0.535
   pfet_01v8_lvt, L 0.35             0.885     0.725   0.705
   ================================= ========= ======= ========

   The column as drawn was run at +1, -1, +5 and -5 mV at tt. At sf_cold the schematic with
   coupled wiring resolves 1 mV in 4.48 ns as drawn, 1.16 ns with L 0.15 pfets and 0.605 ns
   with LVT pfets.

   The pfet changes cost offset and kickback, not trim step. A 10 mV gate offset on one latch
   pfet moved the threshold by 0.31 mV at ss_cold and 0.47 mV at tt as drawn, by 0.16 mV and
   1.40 mV with L 0.15, and by 0.94 mV and 1.40 mV with LVT pfets (bisection to 0.16 mV). At
   L 0.15 the pfet's own threshold spread also grows by the square root of two. The
   threshold at trim code +1 was 1.95 mV at ss_cold, 3.36 mV at tt and 4.61 mV at ff_hot as
   drawn, and stayed within 0.16 mV of these with either pfet change. Shorter nfets moved it
   by 0.16 mV at ss_cold and tt. LVT pfets need the LVT implant over the pfet latch rows and
   its spacing to the other pfets, which was not checked against DRC.

Recommendation
   The LVT pfets resolve fastest, but the specification names nfet_01v8 and pfet_01v8 for
   every circuit. Shorter latch pfets were tried in the macro and the trim bench (attempts 4
   and 5 under Decisions held over at the cold corners) and raised the offset past what the
   trim covers, so they were not kept. The layout should put a VSS track between the outp
   and outn trunks and keep each output off the far integrating node, because the outp to
   outn coupling alone costs about 2.5 ns at ss_cold. The first drawing then took VSS
   shields between the output trunks (4.4 fF left between them), and the compact column
   shortened the trunks instead (Compact sense column: 6.1 fF between the outputs, 16.8 fF
   on each, and 2 mV resolved within 2.26 ns at ss_cold). A larger tail, narrower latch
   pairs and a timed pull-down pair do not help.

Compact sense column
--------------------

The sense column is now a placed cell of 16.0 um by 54.8 um (876 um2, against 3,171 um2 for
the first drawing). layout/sense_column.tcl places every device and every wire at
coordinates written in the script, and draws the right half of the amplifier from the same
coordinates mirrored, with the kit's generated devices flipped, so every shape on the
intp, outp and sa_in side has its mirror image on the intn, outn and sa_inb side. The rows,
from the bottom edge up:

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Rows
     - Height (um)
     - Contents
   * - Trim steering
     - 9.0
     - Sign and bit inverters, select gates and unit drivers of both sides, next to the trim
       pins. The eight steering nodes go up on metal4 to their trim groups.
   * - Output stage
     - 7.1
     - Output inverters and resets under the outn riser (left) and the outp riser (right), SR
       latch halves beside them, the driver in the middle
   * - Latch pairs
     - 5.9
     - Pfet row, gate blocks of the two rows joined in metal1, nfet row, each pair four
       two-finger units a device placed A B B A B A A B, which puts both centroids on the axis
       and maps A onto B under the mirror, with a dummy at each end
   * - Trim units and fixed load
     - 6.2
     - Eight fixed units of 2.1 um, the 4-, 2-, 1- and half-weight groups, intp's on the
       left and intn's on the right, each row tied to its node's spine
   * - Tails and resets
     - 2.4
     - The tail (two fingers of 1.5 um a side) and the integrating-node reset (two fingers of
       2 um a side in a well of its own), sae across on metal2
   * - Input pair
     - 5.2
     - Tail bus, the integrating-node tracks and the input pair, 8 um by 0.5 um a device in
       two-finger units A B B A B A A B on one shared tail, with an end dummy each side
   * - Read mux to array edge
     - 19.0
     - sa tracks, read mux (2 um pfets), csel_n lines, write driver with the data inverter in
       a well of its own, write-data lines, write pass, csel lines, read precharge and
       equalizer, write precharge

.. figure:: figures/sense_column_layout.png

   The compact sense column, turned a quarter turn, with the array edge (write precharge) on
   the left and the trim steering on the right. Metal1 is blue, metal2 orange, metal3
   magenta and metal4 teal. It is written by ``make layout-picture`` from the GDS of
   ``make layout``.

The three pairs of amplifier nodes cross the axis once each, where their two tracks change
places: sa_in and sa_inb on the tracks under the read mux, intp and intn on the tracks under
the input pair, outp and outn on the tracks under the latch. There one net drops on metal2
and the other crosses on metal3 (metal1 for intn, whose spines take metal3 there) for about
2 um. The rest of the amplifier is mirrored shape for shape; the write driver, the output
driver and part of the steering logic, which carry no amplifier node, are not. The intp spine of the left half and the
intn spine of the right half carry the trim units' gates, and a passing spine on each side
joins that side's latch sources to the input pair's drains. vss runs on metal4 along both
edges and vdd beside it, and sae on metal4 at x 1.55 um and 14.45 um up to the tails. The
bitlines are metal3 at x 4c + 0.5 (wbl), 1.5 (rbl), 2.5 (rblb) and 3.5 (wblb) for column c,
so that column c mirrors column 3 - c with rbl and rblb exchanged.

The steering logic sits along the bottom edge, not beside its trim units as first planned.
Its 58 devices would have doubled the height between the latch and the input pair, and
with it the spines, while at the bottom edge they sit beside the trim pins and drive only
static nets up to the units. The trim pins and dout leave at the bottom edge, the bitlines
at the top and the shared controls (pre_n, csel, csel_n, wen, din) at the left edge on the
lines that cross the column.

The figures below come from the extracted layout (capacitance only). The extraction is
``signoff extract signoff/sense_column.toml sense_column``, with capacitances summed per net
from its netlist as for the first drawing. The nominal trim runs are ``signoff sim
signoff/kabru_bank.toml trim --corner CORNER --samples 0``, all on 2026-12-26.

Wiring on the amplifier nodes
   The plan set targets of 10 fF of wiring on each output node, 2 fF between the outputs
   and 15 fF on each integrating node. The drawn column does not reach them.

   .. list-table:: Extracted wiring (fF)
      :header-rows: 1
      :widths: 34 14 14 14 14 14

      * - Net
        - First drawing
        - Compact
        - Target
        - Largest coupling
        - Coupling (fF)
      * - intp, intn
        - 38.2, 38.2
        - 20.0, 20.1
        - 15
        - vss
        - 6.3
      * - outp, outn
        - 37.4, 37.5
        - 16.8, 17.0
        - 10
        - the other output
        - 6.1
      * - sa_in, sa_inb
        - 31.1, 30.8
        - 8.2, 8.3
        -
        - the other input
        - 2.5
      * - All nets of the column
        - 629
        - 307
        -
        -
        -

   A large part of the output nodes' wiring belongs to the latch devices themselves. An
   extraction of the two latch rows, their gate blocks and drain risers alone, with no
   other routing, gave 8.8 fF on each output and 3.2 fF between them, from the gate
   fingers beside their own drain contacts and the blocks under the risers. Two attempts
   at the routing's share were made:

   1. First extraction of the compact column: 6.24 fF between the outputs, 16.9 fF on each.
   2. The output tracks between the latch rows moved from 0.45 um to 1.05 um apart, and
      those under the pfet row from 0.45 um to 0.8 um, with the nfet row 0.5 um higher:
      6.12 fF and 16.8 fF. The tracks' own coupling was a small part.

   The integrating nodes' 20 fF include the trim and fixed units' gate contacts and the
   two metal1 bars along each unit row, which tie the alternating gate contacts of the
   kit's multi-finger devices. The targets stay open in signoff/pending
   (sense_column_wiring). What they were meant to secure, a fast latch at ss_cold and a
   step ratio over corners set by the gate-capacitor units, is measured below.

Offset with mismatch off
   The trim bench with column 0 selected gave 0.65 mV at tt, 0.47 mV at ss_cold, 0.76 mV at
   ff_hot, 0.70 mV at sf_cold and 0.65 mV at fs_hot before trim (the cold figures are
   middles of unresolved bands), all under the plan's 1 mV, against 1.6 to 2.4 mV for the
   first drawing. sae couples 0.66 fF into intp and 0.65 fF into intn.

sae over a bitline
   With the read mux at 2 um, the offset with mismatch off rose from 0.76 mV to 2.05 mV at
   tt. The sae strap at x 1.55 um ran the full height of the column, over rbl0, and
   coupled 0.56 fF into it, so in a column-0 read or calibration the sae edge kicked rbl0
   and not rblb0. sae now stops at the tails, its highest use, and passes over no bitline,
   and the offset came back to 0.65 mV.

Right half's write pass on the wrong line
   The first LVS run of the whole column found wd and wdb split. The right half's write
   pass was drawn as the mirror of the left's, but the wd and wdb lines are not mirror
   images, so the right half's wd contacts reached the wdb line. Each half now names its
   own lines.

sae straps not joined
   LVS found the right half's tail and resets on a net of their own. The two sae straps
   were joined only through the port. The sae line to the tails and resets now runs the
   width of the column.

Input pair and read mux sized from the spread's shares
   ``python3 scripts/offset_shares.py`` switched mismatch on for one group of devices at a
   time on the schematic sense column, with wiring capacitors standing in for the compact
   column's, over seeds 1 to 30 at ss_cold (``--group``, the first four groups and the rest
   in one run; the read mux and the resets, split out of the rest, in a second). Each
   group's share came out as follows, with the input pair at 2 um2 and the read mux at
   1 um:

   .. list-table:: Untrimmed offset over 30 seeds at ss_cold, schematic with lumped wiring (mV)
      :header-rows: 1
      :widths: 40 20 20

      * - Devices with mismatch on
        - Sigma
        - Worst of 30
      * - Input pair
        - 3.95
        - 9.61
      * - Selected column's read mux pfets
        - 1.65
        - 3.38
      * - Latch nfets
        - 1.20
        - 2.86
      * - Resets
        - 0.11
        - 0.42
      * - Latch pfets
        - 0.08
        - 0.38
      * - Trim and fixed units
        - 0.09
        - 0.42
      * - All other devices (output stage, steering, precharge, write driver, other mux
          columns), as two groups of a one-off split not kept in the script
        - 0.01 or less
        - 0.23
      * - All
        - 4.91
        - 12.75

   The read mux is second because the selected pair's threshold mismatch turns the input
   pair's kickback into an offset. With the input pair at 8 um by 0.5 um the pair's share
   fell to 2.35 mV, the whole to 4.52 mV, and the ratio of the range at ss_cold to the
   average step at ff_hot from 3.31 to 3.09. With the pair at 16 um by 0.25 um the whole
   was 3.83 mV, but the step fell by a third, and the fixed load could not be cut enough to
   bring it back. The column takes the 8 um by 0.5 um pair, and read mux pfets of 2 um,
   which cut the mux's share by about the square root of 8 in theory. The study ran at
   ss_cold (115 CPU minutes for every group), sf_cold and tt, and for the two variants at
   ss_cold and ff_hot.

Fixed load for the step at ff_hot
   With ten fixed units a side the largest step at ff_hot was 4.59 mV and the range at
   ss_cold 12.8 mV. Seven units gave 5.40 mV, and the wider read mux then raised it to
   5.72 mV, so the column has eight: 5.46 mV at ff_hot, within the spread of steps over
   samples (about 7%) of the 6 mV limit.

   .. list-table:: Trim bench, nominal sample, compact column (mV)
      :header-rows: 1
      :widths: 30 14 14 14 14 14

      * - Figure
        - tt
        - ss_cold
        - ff_hot
        - sf_cold
        - fs_hot
      * - Offset before trim
        - 0.65
        - 0.47
        - 0.76
        - 0.70
        - 0.65
      * - Offset after trim
        - 1.25
        - 1.88
        - 1.83
        - 1.17
        - 1.83
      * - Range (half the span from code -7 to +7)
        - 26.0
        - 15.4
        - 36.5
        - 18.2
        - 33.3
      * - Largest step
        - 3.92
        - 4.71 (bound)
        - 5.46
        - 4.61 (bound)
        - 4.95

   At ss_cold and sf_cold every threshold came from an unresolved band 1.1 to 2.1 mV wide,
   so the step there is an upper bound and the offsets are counted at the bands' far edges.

Latch resolution at ss_cold
   ``scripts/latch_study.py --extracted`` on the compact column (SAE held 6 ns, nominal
   sample) resolved a 2 mV input in 1.75 ns and 2.26 ns after SAE at ss_cold (minus and
   plus), and a 1 mV input in 2.20 ns and 3.60 ns, the slower one being 0.53 mV from the
   column's own threshold. The first drawing took 4.77 ns for 2 mV. At tt every input
   resolved within 0.97 ns. The trim bench's measurement cycles keep SAE high 3 ns, which
   still leaves an unresolved band of 1 to 2 mV at the cold corners, and ``make kickback``
   at ss_cold still ends on a band 1.85 mV wide. Holding SAE to the next rising edge in
   calibration cycles, planned with the chip-enable work, gives a decision about 8 ns.

Kickback with the wider read mux
   ``scripts/kickback.py`` on the same runs gave 587 mV of kickback on the higher input at
   tt (285 mV with the 1 um mux) and 469 mV at ss_cold, reached after the latch has decided.
   With floating inputs the threshold at tt lay between -0.56 and -0.37 mV, and with driven
   inputs between 0.56 and 0.74 mV, so the bitlines' float moves the offset by about
   1.1 mV there.

Trim under mismatch at the cold corners
   ``signoff sim signoff/kabru_bank.toml trim --corner CORNER --samples 30`` on the compact
   column (extracted, seeds 1 to 30, 2026-12-26) covered every sample at ss_cold and at
   sf_cold. The per-sample step was not bisected in these two runs (TRIM_SAMPLE_STEPS
   unset), so the step in the table is the nominal sample's. The first drawing's figures
   are from ``make trim-mismatch`` with the 0.52 um trim units. The mismatch draws follow
   the devices, so a sample number names a different die in the two drawings.

   .. list-table:: Trim over 30 mismatch samples, extracted (mV)
      :header-rows: 1
      :widths: 40 15 15 15 15

      * - Figure
        - ss_cold, compact
        - sf_cold, compact
        - ss_cold, first drawing
        - sf_cold, first drawing
      * - Offset before trim, worst
        - 8.91
        - 8.82
        - 19.34
        - not recorded
      * - Offset after trim, worst (limit 6, stretch 3)
        - 3.75
        - 2.34
        - 5.30
        - 2.81
      * - Range less untrimmed offset, least
        - 5.16
        - 8.36
        - -6.99
        - -0.59
      * - Samples whose offset the range missed
        - 0
        - 0
        - 4
        - 1
      * - Largest step, nominal sample
        - 4.71 (bound)
        - 4.61 (bound)
        - 5.59 (bound)
        - 4.75 (bound)

   Sample 18 at ss_cold ended 3.75 mV from its threshold after trim, over the 3 mV stretch
   and within the 6 mV limit, with thresholds from unresolved bands counted at their far
   edges. The spread of the untrimmed offset fell with the input pair's larger area and the
   wider read mux, as the shares above predicted.

   At ff_hot, where the step is largest, the same command with TRIM_SAMPLE_STEPS=1, which
   bisects every code of every sample (137 CPU minutes, 35 minutes with -j 4), gave a
   largest step of 5.66 mV (sample 30) over the 30 samples, from 5.37 mV up, under the
   6 mV limit. The offset before trim was at most 9.90 mV, with a sigma of 4.76 mV on its
   signed values, and after trim at most 2.94 mV, and the range covered every sample by at
   least 29.0 mV.

   At fs_hot, ``signoff sim signoff/kabru_bank.toml trim --corner fs_hot --samples 30``
   (TRIM_SAMPLE_STEPS unset, 2026-12-26) covered every sample as well. The worst untrimmed
   threshold was -10.14 mV (sample 7), and the worst on the positive side 7.21 mV (sample
   25). After trim the worst residue was -2.62 mV (sample 4), the range exceeded the
   untrimmed offset by at least 25.24 mV (sample 7), and the nominal sample's step was
   4.95 mV. The signs of the worst samples at ss_cold, sf_cold and ff_hot were not kept
   from those runs, whose folders were not saved.

Offset through the other read-mux columns
-----------------------------------------

Every read passes one of the four read-mux columns of a sense column, but the trim bench
calibrated and measured through column 0 alone. Measured through each column after
calibration, on the extracted column of the landing before (30 samples at tt, 2026-12-27),
the offset after trim reached 7.66 mV (sample 17, column 3), 7.16 mV (sample 4, column 1)
and 6.37 mV (sample 16, column 2), so 3 samples missed the 6 mV limit, while through column 0
the worst was 1.92 mV. The selected column's read-mux pfets carried the input pair's kickback
while the amplifier decided, and their threshold mismatch turned it into an offset of that
column alone, which the one trim code found through column 0 did not null. The offset shares
above had already put that pair second after the input pair.

The bench now finds the threshold at the calibrated code through each column, and
offset_after_mv is the worst of the four. Each run carries the 16 cells of the column it
reads through only, because cells on all four columns doubled the CPU time a decision.
TRIM_CALIBRATION_COLUMNS sets the column of each calibration cycle.

The mend cuts the mux from the amplifier while SAE is high. A pfet on each input, gated by
sae, isolates sa_in and sa_inb, which then hold the differential that the bitlines gave
them, and an nfet gate capacitor on each input holds it against the kickback. The attempts,
on the schematic with mismatch sample 2 (``TRIM_MISMATCH_SEED=2 signoff sim
signoff/kabru_bank.toml trim --corner CORNER --samples 0 --schematic``, 2026-12-27):

.. list-table:: Attempts, schematic, sample 2 (mV)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Thresholds after trim, columns 0 to 3, tt
     - Largest step, tt and ff_hot
     - Span from code -7 to +7, ss_cold
   * - Mux on while deciding, eight fixed units a side
     - -0.86, -2.21, -0.89, +2.36
     - 4.56, not run
     - not run
   * - Isolation pfets alone
     - +0.92, +0.98, +0.92, +0.75
     - 2.54, 3.18
     - 19.8
   * - Isolation pfets, sense enable two inverters behind them
     - +0.83, +0.89, +0.83, +0.69
     - 2.65, 3.56
     - 19.8
   * - Isolation and 60 fF hold capacitors
     - -1.86, -1.83, -1.83, -1.89
     - 5.48, 7.09
     - 47.6
   * - Isolation and 100 fF hold capacitors
     - -1.80, -1.77, -1.80, -1.86
     - 5.71, 7.30
     - not run
   * - 60 fF, eleven fixed units a side
     - not run
     - not run, 6.10
     - 41.8
   * - 60 fF, twelve fixed units a side
     - not run
     - not run, 5.76
     - 40.2

The mismatch draws follow the devices, so sample 2 is a different die in each row, and only
the agreement of the columns and the steps compare. With the isolation pfets alone, the
floating inputs fell about 0.8 V when the tail pulled the common source down, a 5 mV
decision at tt took about 1 ns longer, and the lower overdrive shrank the trim span at
ss_cold to less than half, under the worst untrimmed offsets seen there. With 60 fF held on
each input they fell about 0.35 V and decided as fast as with the mux on. The overdrive that
the capacitors keep also raised the step, so the fixed load went from eight units a side to
eleven, which put the schematic step at ff_hot at 6.10 mV and the extracted one under 5.4 mV.
A larger capacitor gained little speed for a larger step.

The drawn column has a row of 4.4 um for the isolation pfets and the hold capacitors (2.4 um
by 3 um) between the input pair and the read mux, and is 16.0 um by 59.2 um. Each side's
pfet joins its own mux output track to its own input track, the mux output tracks swap at the
axis as the input tracks do, and the sae straps reach the isolation gates, still below every
bitline. The extracted wiring is 20.8 fF on intp, 20.9 fF on intn, 16.8 fF and 17.0 fF on
outp and outn with 6.1 fF between them, 7.3 fF and 7.5 fF on sa_in and sa_inb and 5.9 fF and
6.0 fF on the mux outputs (``signoff extract signoff/sense_column.toml sense_column``); sae
couples 0.19 fF into each input and 0.18 fF into each mux output.

Results on the extracted column (trim bench, 2026-12-27, ``signoff sim
signoff/kabru_bank.toml trim --corner CORNER --samples 30``, TRIM_SAMPLE_STEPS unset):

.. list-table:: Trim over 30 mismatch samples, extracted, offset after trim through every column (mV)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss_cold
     - sf_cold
     - ff_hot
     - fs_hot
   * - Offset before trim, worst
     - 8.32
     - 8.44
     - 9.67
     - 9.55
   * - Offset after trim, worst over the four columns (limit 6, stretch 3)
     - 3.75
     - 3.75
     - 2.15
     - 2.42
   * - Range less untrimmed offset, least
     - 7.37
     - 12.97
     - 27.92
     - 24.33
   * - Largest step, nominal sample (limit 6)
     - 5.16 (bound)
     - 5.39 (bound)
     - 5.31
     - 4.71

At the cold corners the worst offsets after trim are thresholds from unresolved bands counted
at their far edges, and the column that gave the worst figure was column 0 on most samples,
since the four columns agree to within the bisection's resolution there. At sf_cold sample 26
first ended with an error, because dout was still resolving the first calibration decision
(made on 0.82 mV) when the bench read it. The bench now accepts a first decision still
resolving within 2 mV of the threshold and says so; the sample was rerun alone with
TRIM_MISMATCH_SEED=26 and gave 1.88 mV after trim.

``make trim-calibration-address`` (2026-12-27) ran samples 1 to 5 at tt with the calibration
address on column 0, 1, 2 and 3 and on a changing column (0123). Every sample found the same
code under every setting, and the offsets after trim agreed within 0.06 mV, the bisection's
resolution.

Read sense enable after isolation
   The first full macro run with the isolated inputs (``signoff sim signoff/kabru_bank.toml
   macro --corner ss_cold``, 2026-12-27) had 3 bit errors. On the last read of the pattern
   three amplifiers decided 1 with 120 to 135 mV at their inputs for a 0. The bitline
   differential now reaches the amplifier through the mux and the isolation pfets into
   about 100 fF, against about 40 fF before, so at SAE the amplifier saw 90 to 135 mV there,
   against at least 346 mV before. Both integrating nodes then fell most of the way before
   the latch nfets, whose thresholds at ss_cold add to more than the supply, turned on, and
   the coupling of each integrating node into the output that gates its latch nfet, through
   that nfet's gate capacitance, decided the read the wrong way. At tt the run had no error, 145 mV at SAE
   and an access time of 2.54 ns.

   A wider isolation pfet (6 um against 2 um) raised the amplifier input at SAE only from
   188 mV to 235 mV in the timing bench at ss_cold on the schematic, because the charge that
   the cell moves into the held inputs, not the pfet, sets it. Reads therefore take SAE six
   inverters later than calibration cycles do, which gives 309 mV there (2.56 ns after the
   clock against 2.27 ns), and calibration keeps its timing within 6 ps (1.80 ns), since the
   first margin inverter was widened for its larger fan-out.

   Those figures are from the timing bench. The macro run that failed, and the macro runs
   since, were made with the macro bench's settings, which do not resolve the SAE chain (Reads
   at 1.5 V through column 2, below), so whether the three errors at ss_cold were the
   circuit's or the bench's, and whether the later SAE or only a changed time-step sequence
   removed them, was not found. The fix is kept for the timing bench's margin.

Reads at 1.5 V through column 2
   The macro at tt and 1.5 V, a stretch row outside the guaranteed supply range, read the
   pattern with 60 bit errors (``bash .ci/run`` on a clean clone of the commit before the
   model bench's longer precharge, 2026-12-27), against none on the column before its
   inputs were isolated. Every error is a read through read-mux column 2, with all four
   amplifiers wrong together: 15 of the 33 reads through that column kept the previous
   data, each a read that had to change dout, with 95 to 105 mV at the amplifier inputs
   when SAE rose and of the right sign. Reads through that column that changed dout with
   107 to 111 mV, the inverse phase's reads from 0 to 1 with 95 mV, the reads with 190 mV
   and every read through columns 0, 1 and 3 were right. A 22-cycle macro run at 1.5 V
   with the amplifier's nodes saved (calibration, then the alternating reads and writes of
   row 0) repeated it on the first read through column 2 that had to change dout: intn,
   under the higher input, fell the faster, as it should, yet outn fell first and the latch
   settled on the wrong side. The extracted wiring couples column 2's bitlines into the
   amplifier inputs by 0.012 fF, as much as column 1's, so the coupling list gives no
   cause.

   In that run the simulator took time steps of 0.3 ns through the SAE edge and the
   decision (0.2 to 0.5 ns around SAE in the macro bench's runs at every corner, whose
   tran maximum step is 0.5 ns, with ngspice's truncation tolerance raised to 7 by its
   XSPICE devices). With four or eight more inverters before the read SAE gate the same
   run gave SAE within 1 ps of the same instant, while four more moved it by 110 ps in
   the timing check deck, so in the macro bench delays shorter than a step are not
   resolved. The same 22-cycle run with a 50 ps maximum step, truncation tolerance 1
   (ngspice's own for XSPICE devices), the default reltol and no device bypass read every
   word right (2026-12-27): through column 2 the amplifier saw 253 mV when SAE rose, against
   105 mV with the bench's settings, SAE rose 2.63 ns after the clock against 2.74 ns, and
   the integrating node under the higher input led the decision. The errors come from the
   macro bench's settings, not from the circuit. Its access times and least differentials
   at SAE at the other corners were made with the same settings and may carry an error of
   the same kind, which was not measured. Those settings, or the least of them that
   resolves the read, were not run on the full pattern, and their CPU time is not known.

   The miss stays in signoff/pending (macro_bench_time_step) with these figures.

Amplifier noise
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
amplifier's input-referred noise is an estimate from a .noise analysis about one bias
point. ``make noise`` runs the trim bench once at tt and at ss_cold for the corner's models
and the extracted column, then scripts/noise_estimate.py does three things:

* It measures the integration time t_int in a short trim-bench transient at plus and minus
  3 mV, from SAE rising through VDD/2 to the mean of xsa_intp and xsa_intn falling through
  VDD/2.
* It biases the extracted column as in the middle of that phase: SAE high, inputs at the
  precharge level, latch outputs held at VDD through 10 ohm, and the integrating nodes fed
  their common mode at the middle of t_int through 1 kH inductors, which are open over the
  whole band. Holding the outputs alone left the integrating nodes at 0.57 V at tt, with the
  input pair in triode and a gain of 0.19, which is no integration phase.
* It runs .noise (sparse solver, since KLU breaks .noise) from a differential input to
  v(xsa_intp, xsa_intn), and integrates the input-referred density from 1 MHz to 1/(2 t_int),
  the noise bandwidth of an integrator over t_int. Slower noise stands still over a
  calibration and acts on the search as offset does.

Results of ``make noise`` (2026-12-26, extracted column, nominal sample), each an estimate:

============================================ ============ ============
Figure                                       tt           ss_cold
============================================ ============ ============
t_int (ps)                                   135.0        157.4
Upper band edge, 1/(2 t_int) (GHz)           3.70         3.18
Gain to the integrating nodes at 1 MHz       33.5         44.1
Input-referred density at 1 MHz (nV/rtHz)    36.7         33.2
Input-referred density at 1 GHz (nV/rtHz)    9.7          9.3
Input-referred noise, rms (uV)               678          595
============================================ ============ ============

The bitlines are driven by noiseless sources in this deck, so the precharge devices' noise
is not in the figure. The read mux's is.

``make trim-noise`` runs the trim bench at tt over its 30 samples twice, once quiet and once
with TRIM_NOISE_UV set to the tt estimate. The bench then adds a seeded differential source
in series with the two bitline sources in the calibration cycles. The source takes one
independent value a decision, stepped 1 ns before SAE rises, so each integration window sees
one draw of the asked rms, as a window average of white noise over 1/(2 t_int) would. Its
seed is the sample's mismatch seed. In calibration cycles the precharge and equalizer
shunt the bench's 1 kohm sources, so the bench measures that divider at run time, with a DC
differential of plus and minus 10 mV at the sources read as sa_in - sa_inb. The divider is
0.649 at tt (0.713 at ss_cold), and the source is scaled by it. The noise is off unless the
variable is set, and with it off the bench's decks and printout are unchanged.

The run of 2026-12-26 (extracted column, 62 CPU minutes, 18 minutes with four runs at
once) gave:

* the code changed by the noise on 6 of the 30 samples (2, 5, 9, 15, 17 and 21), five of
  them by one magnitude step and sample 15 by its sign at magnitude 0, which moves the
  rounding unit;
* a worst offset after trim of 2.68 mV with noise (sample 5) against 1.95 mV without
  (sample 21), within the 6 mV limit and the 3 mV stretch;
* an unchanged offset before trim on every sample, since the noise acts only while the
  controller searches.

Crossings and bit-cell mismatch, schematic
------------------------------------------

The corners pair the slow process with the low supply and cold, and the fast process with
the high supply and heat. The specification's ranges (1.62 to 1.98 V, -40 to 105 C) also
allow the three crossings below, which run outside CI. Every figure in this section is
from schematic transistors, from runs of 2026-12-25, and the crossing figures are from the
nominal sample.

Running the crossings
~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs snm, write_margin, half_select, trim (``--samples 0``) and macro
once at each crossing, one run at a time. ``make crossing CROSSING=ff_1v98_m40c
BENCH=macro`` runs one bench at one crossing, so you can start the long macro runs side by
side. Each run leaves its folder in build/crossings/CROSSING/BENCH and its log, with the
CPU time from ``/usr/bin/time -v``, in build/crossings/CROSSING/BENCH.log.

=================== ============== ================================================
Crossing            CROSSING       signoff sim options
=================== ============== ================================================
ss, 1.62 V, 105 C   ss_1v62_105c   ``--corner ss_cold --at vdd=1.62 --at temp=105``
ff, 1.62 V, 105 C   ff_1v62_105c   ``--corner ff_hot --at vdd=1.62 --at temp=105``
ff, 1.98 V, -40 C   ff_1v98_m40c   ``--corner ff_hot --at vdd=1.98 --at temp=-40``
=================== ============== ================================================

Both supply and temperature are set on every run. With only one of them, the macro bench's
1.5 V row keeps its own supply and adds a second macro run at 1.5 V. As a result the
pattern_errors_1v5 row is judged at the crossing's supply in these runs, not at 1.5 V.

The macro run at ff, 1.98 V and -40 C does not finish within the bench's 50 minutes. The
target therefore writes a copy of the configuration
(build/crossings/signoff/kabru_bank_crossings.toml) in which the macro bench has 150
minutes, and runs the full pattern.

That a crossing reaches the decks was checked on the snm bench before any other run, and
again on every run listed here. The header that signoff writes into each deck (run.sp, or
header.spice for the trim bench) names the crossing on its first line (for example ``* run
at ff, 1.98 V, -40 C``, or ``* ff_hot temp=-40.0 vdd=1.98`` for trim) and sets ``.temp``
and ``.param vdd`` to the crossing's values. Every supply source in the decks is
``{vdd}``, and the ngspice log of every deck reports the crossing's temperature (``Doing
analysis at TEMP = -40.000000``). The read SNM at ff_hot also moves, from 630.5 mV at
1.98 V to 562.2 mV at 1.62 V.

The corners also choose the kit's resistor and capacitor models (high at ss_cold, low at
ff_hot). No block uses a kit resistor or capacitor. The only passives are the estimated
wire loads, which are ideal capacitors, and the source resistors of the benches. The
crossing of passives against transistors therefore has nothing to act on, and it was not
run.

Crossing results
~~~~~~~~~~~~~~~~

Figures from ``make crossing CROSSING=... BENCH=...``, one run for each entry, nominal
sample, schematic, 2026-12-25. ``make crossings``, which runs the same targets one after
another, was not run as a whole. It was run afterwards with
``CROSSING_BENCHES="snm write_margin half_select"`` and gave the same figures for those
three benches.

================================== ============ ========== ========== ==========
Figure                             Limit        ss 1.62 V  ff 1.62 V  ff 1.98 V
                                                105 C      105 C      -40 C
================================== ============ ========== ========== ==========
Read SNM (mV)                      at least 180 620.6      562.2      684.6
Write margin (mV)                  at least 500 702.4      759.4      1005.5
Half-select disturb (mV)           at most 300  43.1       34.7       31.8
Trim step, largest (mV)            at most 6    3.11       3.44       4.79
Offset after trim (mV)             reported     1.51       1.71       2.39
Trim range less offset (mV)        reported     22.0       24.8       34.4
Pattern bit errors                 0            0          0          0
Cells changed before calibration   0            0          0          0
Read access time (ns)              at most 6    3.15       2.31       1.48
Amplifier input at SAE, least (mV) reported     544        567        703
Supply current (mA)                reported     0.198      0.212      0.236
================================== ============ ========== ========== ==========

Every block met its limits at every crossing, and the macro wrote and read the pattern
with no bit error at each of them. The supply current is held to 0.5 mA at tt alone, so at
the crossings it is only reported. The offset after trim is that of the nominal sample,
whose untrimmed offset is 0.06 mV, so it shows the half-step that round_en adds and not a
mismatch residue.

The table below gives the CPU seconds of the first run of each entry (user and system time
of the whole ``make crossing``, signoff included). For comparison, a tt macro run took
1,483 s from deck to last output in the CI run of the same day. The macro run at ff, 1.98
V and -40 C took 2.6 times that (66 minutes of wall time, past the bench's own 50), and
each macro run peaked at 3.8 GB.

============== ============ ============ ============
Bench          ss 1.62 V    ff 1.62 V    ff 1.98 V
               105 C        105 C        -40 C
============== ============ ============ ============
snm            3.9          2.8          2.6
write_margin   4.2          3.1          3.5
half_select    11.3         12.5         35.9
trim           76.8         102.4        111.1
macro          1,480        1,502        3,921
============== ============ ============ ============

Bit-cell mismatch
~~~~~~~~~~~~~~~~~

The read SNM, write margin and half-select rows also run over 30 fixed-seed mismatch
samples, each at the corner where its nominal figure came closest to its limit in the
first cut: read_snm_mismatch at sf_cold, write_margin_mismatch at ss_cold and
half_select_disturb_mismatch at fs_hot. They hold the same limits as the nominal rows, on
every sample, and signoff run includes them. The figures below are from
``signoff sim signoff/kabru_bank.toml snm write_margin half_select -j 1``, schematic,
2026-12-25.

============================= ======= ============ ====== ====== ===== ==========
Row                           Corner  Limit (mV)   Worst  Mean   Sigma Mean -/+ 3
                                                   (mV)   (mV)   (mV)  sigma (mV)
============================= ======= ============ ====== ====== ===== ==========
read_snm_mismatch             sf_cold at least 180 428.2  498.7  24.3  425.7
write_margin_mismatch         ss_cold at least 500 588.5  647.0  27.0  566.0
half_select_disturb_mismatch  fs_hot  at most 300  72.2   69.5   1.41  73.7
============================= ======= ============ ====== ====== ===== ==========

The last column is the mean less three sigma for the two margins and the mean plus three
sigma for the disturb. The nominal figures at the same corners are 516.3, 658.1 and
59.1 mV. Every half-select sample lies above the nominal figure (66.3 to 72.2 mV). This
is expected, because the figure of a sample is the largest move over the 144
half-selected storage nodes of the bench, and the largest of many mismatched nodes moves
further than the nominal node.

A 2-sample run of each bench at its corner was made first (for example ``signoff sim
signoff/kabru_bank.toml snm --corner sf_cold --samples 2 -j 1``), to check that the
samples draw mismatch. Its decks set ``MC_MM_SWITCH=1`` with seeds 1 and 2, and the two
samples gave 507.0 and 525.3 mV of read SNM, 588.5 and 670.8 mV of write margin, and 69.0
and 70.2 mV of disturb. The 105 runs of the 30-sample command (15 nominal, 90 mismatch)
took 500 s of CPU, so the mismatch rows add an estimated 430 s to CI (30 of every 35 runs
of each bench).

First drawing, kickback and floating inputs
-------------------------------------------

In a read, the selected bitlines float on their own 16-cell load when SAE rises, so the
amplifier's kickback through the 8 um input pair and the PMOS mux pulls the bitlines down,
and the amplifier decides on floating inputs. The trim bench holds its inputs through
1 kohm instead. You can measure both effects with ``make kickback``, which runs the trim
bench at tt and ss_cold and then scripts/kickback.py on the same corner header and extracted
netlist, nominal sample, trim code zero. The script presets the selected read bitlines
through a switch with precharge off and opens the switch 0.2 ns before SAE, and SAE stays
high for 3 ns, as in a macro read. The kickback is the largest fall of the higher input
after SAE rises, with 400 mV between the bitlines, taken in both orders. The offset is
bisected within 12 ngspice runs, for floating inputs and, in the same decks, for inputs
held through 1 kohm. A decision counts only when the latch outputs are half a supply apart
and dout agrees 2.95 ns after SAE. A probe that has not resolved by then is listed as
unresolved and never narrows the bracket.

The figures below are from ``make kickback`` of 2026-12-26 on the extracted layout with the
output shields and the 0.42 um trim units that it had then (capacitance only). The
compact column's figures are under Compact sense column.

========================================================  ======================  ==========================
Figure                                                    tt                      ss_cold
========================================================  ======================  ==========================
Kickback on the higher amplifier input (mV)               285                     235
Kickback on its read bitline (mV)                         254                     206
Threshold with floating inputs (mV)                       2.04 to 2.22            0.74 to 2.80, not resolved
Threshold with inputs through 1 kohm, same decks (mV)     2.04 to 2.22            0.56 to 2.78, not resolved
Trim bench offset_before_mv (mV)                          2.05                    1.47
========================================================  ======================  ==========================

The latch decides on the 400 mV input 250 ps (tt) and 287 ps (ss_cold) after SAE rises,
before the inputs reach their lowest point (267 ps at tt with rbl low, 375 ps at ss_cold),
so the kickback does not change a read. With rblb low at tt, sa_in kept falling slowly
until SAE fell. At tt the floating and driven thresholds fell in the same 0.19 mV
bracket, 0.08 mV from the trim bench's, so floating inputs do not move the offset there
by more than the bisection step. The figures before the output shields (2026-12-25) were
306 mV and 259 mV of kickback and a floating threshold 0.19 mV above the driven one at tt.

At ss_cold the probes between about 0.7 and 2.8 mV were still unresolved 2.95 ns after SAE,
with floating and with driven inputs. The band is centred near 1.7 mV, and the trim bench
gives 1.47 mV, but the script's bisection needs a resolved probe on each side of a
narrower bracket, so ``make kickback`` still ends with an error at ss_cold.

Preset inputs settled too slowly
   The first kickback decks used the trim bench's 1.7 ns reset phase. Floating inputs were
   then up to 0.5 mV off their preset at SAE, with the sign of the previous decision, and
   the decisions near the threshold at tt alternated between 0 and 1. The kickback decks
   now run 10 ns cycles with SAE 6 ns into each, so the reset phase is about 7 ns as in the
   macro, and the decisions at tt are monotonic.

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
column, before the column was drawn (``make trim-mismatch TRIM_VIEW=--schematic`` gives the
same runs now that the configuration holds the drawn column). The offset before trim is the threshold at trim zero, and its mean and sigma are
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

   ``make dr5-mismatch`` was run again on 2026-12-26 (TRIM_JOBS=6) with the compact
   column's devices, on the schematic, whose 30 draws are smaller (at most 8.73 mV before
   trim, sample 13):

   .. list-table:: Trim wiring faults over 30 mismatch samples at tt, schematic with the compact column's devices, ``make dr5-mismatch``, 2026-12-26 (mV)
      :header-rows: 1

      * - Patch
        - Samples over 6 mV after trim
        - Worst offset after trim
        - Samples over 3 mV after trim (stretch)
        - Step on the nominal sample (at most 6)
        - Step over the samples
      * - trim[2:0] in reverse order
        - 0
        - 2.18 (samples 6 and 8)
        - 0
        - 21.77, missed
        - 21.52 to 22.26
      * - Sign bit reversed
        - 30
        - 41.29 (sample 13)
        - 30
        - 4.53, met
        - 4.45 to 4.93

   With these draws the reversed bit order stays within the 3 mV stretch limit on every
   sample as well, so trim_step is again the only row that catches it. Both patches took
   24 minutes of wall time with six runs at once.

   The reversed bit order is caught by trim_step alone. Its offset after trim stays under
   6 mV on every sample, and the stretch limit of 3 mV is missed on 8 samples (1, 2, 4, 5,
   9, 13, 15 and 18). With the weights reversed the search tries 1, then 2, then 4 steps,
   so an offset between 1 and 3 steps keeps only the first and leaves up to 2 steps
   before the half-step rounding (sample 13, 11.07 mV before and 5.20 mV after). The worst
   of the 30 offsets (15.5 mV) lies within 4 steps, so no sample reaches the case of 4 to
   7 steps, which would leave up to 4 steps. The reversed sign is caught by
   offset_after_trim on every sample, with 27.7 to 43.4 mV left after trim, while its step
   and cover are met.

CPU time
--------

The six macro runs hold most of the CPU time of a CI run. For a 2-core machine to finish
within CI's 120 minutes, every bench together must stay under 190 CPU minutes, and the
CI run of 2026-12-25 (schematic netlists, four cores) took about 202 minutes without its
faults: 9,072 s for the macro runs, 3,006 s for the trim bench and 63 s for the bit-cell
benches. The macro run therefore has to lose at least 8% of its CPU time, and only solver
settings and saved vectors may change, never the pattern or the stimulus.

``make check`` lets signoff run as many simulations at once as there are cores, and no more
than the free memory holds at about 4.5 GB a macro run (MemAvailable in /proc/meminfo).
On a 2-core machine with 10 GB free that is two at once. Set JOBS to choose another count.

Settings were tried one at a time on the 10-cycle deck that make macro-short types out,
and the promising ones then on full runs of the pattern at tt. Every run here is on
schematic netlists, on 2026-12-25, with signoff sim at tt and 1.8 V only (``--at
vdd=1.8``) on a copy of the deck with its options edited. Other simulations shared the
machine, and 10-cycle runs with the reference settings took between 111 s and 159 s of
CPU time from one run to the next, so the tables also give ngspice's own counts of
transient iterations and time points (``rusage all``), which do not depend on the load.
The first timing, with ``make macro-short CYCLES=10``, took 124 s from start to end at
tt, of which 74 s were the analysis.

.. list-table:: 10-cycle runs
   :header-rows: 1

   * - Change
     - CPU (s)
     - Iterations
     - Time points (rejected)
     - Effect
   * - none
     - 111
     - 4,102
     - 867 (94)
     - reference
   * - chgtol=1e-13
     - 90
     - 2,980
     - 583 (2)
     - SAE rose up to 156 ps early in the calibration cycles, not kept
   * - xtrtol=10
     - 105
     - 3,738
     - 771 (55)
     - SAE edges moved by up to 75 ps, tried on a full run
   * - 1 ns maximum step
     - 141
     - 3,954
     - 829 (94)
     - SAE edges within 12 ps apart from one cycle (58 ps), tried on a full run
   * - abstol=1e-10
     - 140
     - 4,042
     - 864 (93)
     - 1.5% fewer iterations, not kept
   * - vntol=1e-5
     - 155
     - 4,257
     - 877 (96)
     - more iterations, not kept
   * - method=gear
     - 119
     - 4,673
     - 1,074 (120)
     - more iterations and time points, not kept
   * - 1 ns maximum step and itl4=20
     - 112
     - 3,954
     - 829 (94)
     - no change from the step alone, so the rejected points fail the truncation test, not
       convergence
   * - 1 ns maximum step and xmu=0.4
     - 120
     - 4,215
     - 800 (86)
     - more iterations, not kept

The 10-cycle run ends before the first judged read, and its calibration decisions are
made on equal inputs, so they differ between any two settings. SAE edges, which come from
the clock through the replica chain, were compared instead. The first access cycle after
calibration (SAE near 101.6 ns) moved more than the others under every change.

The deck used to save the 256 storage nodes for the whole run, only for 256 measures to
read them at one instant. It now pauses the run just after that instant (``stop when``),
reads each cell's pull-down drain-source voltage, deletes the pause and resumes. On a
12-cycle run the values agreed with the measured ones within 0.7 uV and every saved
waveform within 0.6 mV. A run that never reaches the pause, or a device name that does not
resolve, prints no cell, and the post script then fails with the count of missing cells
(checked on the 10-cycle run and on a small deck with a wrong name). Side by side, the
12-cycle run took 164 s with the pause and 159 s with the saved nodes, and a 10-cycle run
without the storage nodes took 152 s against 159 s, so the saving itself costs little.
v(cal_mode), which no script reads, is no longer saved either.

.. list-table:: Full runs at tt
   :header-rows: 1

   * - Deck
     - CPU (s)
     - Iterations
     - Time points (rejected)
     - Access (ns)
     - Supply (mA)
     - Least at SAE (mV)
     - Effect
   * - saved storage nodes, 0.5 ns step (the deck before these changes)
     - 1,626
     - 120,640
     - 23,605 (3,035)
     - 2.1838
     - 0.21623
     - 584.2
     - reference
   * - pause, 0.5 ns step
     - 1,583
     - not counted
     - not counted
     - 2.1839
     - 0.21623
     - 584.1
     - kept
   * - pause, 1 ns step
     - 1,493
     - 119,764
     - 23,115 (3,091)
     - 2.1839
     - 0.21631
     - 588.2
     - held at tt, failed at 1.5 V, not kept
   * - pause, 2 ns step
     - 1,622
     - 121,124
     - 23,030 (3,043)
     - 2.1838
     - 0.21644
     - 585.6
     - no fewer iterations than 1 ns, not kept
   * - pause, xtrtol=10
     - 1,385
     - 109,394
     - 20,702 (2,179)
     - 2.1267
     - 0.21796
     - 486.6
     - access time 2.6% short, not kept

CPU is the user time of the whole signoff sim command. Every full run read the pattern
with zero bit errors and zero early changes, and its 256 storage nodes agreed with the
reference within 1 uV. The access time is allowed to move by 1% and the supply current by
2%. The reference ran side by side with the 2 ns run, the 1 ns run with the xtrtol=10
run, and the 0.5 ns run with the 10-cycle trials, so CPU seconds compare only within a
pair. Per transient iteration the reference took 12.97 ms and the 2 ns run 12.85 ms, so
saving the storage nodes cost about 1%. The deck with the 1 ns step, run with ``signoff
sim signoff/kabru_bank.toml macro --corner tt --at vdd=1.8``, gave the same counts and
figures as the 1 ns run and took 1,642 s from start to end, against 1,512 s for the same work
half an hour earlier.

The 1 ns step then failed at 1.5 V. With the committed deck, ``signoff sim
signoff/kabru_bank.toml macro --corner tt --at vdd=1.5`` gave an access time of 3.218 ns,
while the deck before these changes and the pause with a 0.5 ns step both gave 3.0918 ns
(zero bit errors in all three), so the step went back to 0.5 ns. The kept changes (pause,
one saved trace fewer) save about 1% of the CPU time, far short of the 8% that the budget
needs. A CI run would still take about 200 CPU minutes. None of the solver settings that cut
deeper held the access time within 1%. Of a full run's 1,640 s, about 45 s go to reading
the netlist and 30 s to the operating point, and no setting tried here touches either.

The CI run with the drawn column (``bash .ci/run`` on a clean clone, 2026-12-25, 8 cores,
JOBS=5) ran the macro at five corners in 1,836 s (tt), 1,807 s (ss_cold), 1,816 s (ff_hot),
2,049 s (sf_cold) and 1,826 s (fs_hot) of ngspice time each, 9,334 s in all; the tt run at
1.5 V was not timed, because a later run emptied the results folder before its log was
read. The extracted column adds about a quarter to each macro run (1,836 s against the
schematic's 1,483 s at tt). A trim run on the extracted column took about 100 s (95 s at tt,
102 s at ff_hot and 112 s at ss_cold, in the drawn column's own configuration), so the 35
trim runs take about 3,500 s. With the bit-cell benches and their mismatch rows (about
500 s), the faults (about 850 s) and the sixth macro run (about 1,850 s), the whole is about
16,000 s, 265 CPU minutes, against the budget of 190. This is a miss: a 2-core machine would
need about 135 minutes, past CI's 120. The spec check took 3,521 s and the faults 326 s of
wall time, and the whole run about 75 minutes.


The final CI run of 2026-12-25 (``bash .ci/run`` on a clean clone, 8 cores, 4 runs at once
from the free memory) took 18,221 CPU s in all, 17,969 s user and 252 s system, measured
with ``/usr/bin/time -v`` around the whole command, and 86 minutes of wall time. The table
gives what its logs hold for each bench. The ngspice figures are the simulator's own
analysis times, which leave out parsing (about 2 minutes a macro run), and the rest are
estimates from the runs' file times and the development runs of the same day.

================================ ============== ======================================
Bench                            CPU s          Source
================================ ============== ======================================
macro, 5 corners and 1.5 V       10,161         ngspice analysis time (1,479 to 1,887 s a run)
trim, 35 runs                    about 3,900    about 110 s a run, from file times
model, 5 corners                 about 1,800    its own timing of each block run and the read run
timing_check, 5 corners          955            ngspice analysis time
bit-cell benches and mismatch    about 500      development runs
faults (3)                       about 1,000    548 s of wall time on up to 4 cores
sense_column configuration       about 150      105 s of wall time for its trim rows
flow                             about 80       development run
logic                            about 1        development run
================================ ============== ======================================

The sum is a miss of the budget: 304 CPU minutes against 190, so a 2-core machine would
need about 150 minutes, past CI's 120. The model and timing rows added about 46 CPU
minutes to the 265 of the previous CI run, and the longer measurement cycles of the trim
bench (6.2 ns in place of 4.8 ns) about 10.

The CI run of 2026-12-26 (``bash .ci/run`` on a clean clone, 8 cores, runs at once set by
the core count and free memory),
with the output shields, the latch-output decisions of the trim bench and the 0.52 um trim
units, took 17,475 CPU s in all (17,222 s user and 254 s system, ``/usr/bin/time -v``) and
71 minutes of wall time. Its logs give:

================================ ============== ======================================
Bench                            CPU s          Source
================================ ============== ======================================
macro, 5 corners and 1.5 V       9,358          ngspice elapsed time (1,368 to 1,743 s a run)
trim, 35 runs                    about 3,830    file times of each run folder
model, 5 corners                 about 1,720    file times (transistor read 139 to 192 s)
timing_check, 5 corners          952            ngspice analysis time
bit-cell benches and mismatch    about 450      file times of the 105 runs
faults (3)                       about 800      618 s of wall time on up to 5 cores
sense_column configuration       about 300      152 s of wall time for its trim rows   about +20
flow and logic                   about 80       development runs
================================ ============== ======================================

A second CI run later that day, after the trim bench's change of Thresholds taken from an
unresolved band, took 17,090 CPU s (16,845 s user, 245 s system) and 69 minutes.

The sum, 291 CPU minutes, is still a miss of the budget of 190, and a 2-core machine would
need about 146 minutes. The six macro runs alone take 156 CPU minutes. With them, the 35
trim runs that the locked rows ask for (30 mismatch samples at tt and the step at five
corners) and the model bench at five corners, the budget is spent before the timing rows
and the faults. The solver settings tried above (CPU time) saved about 1%, so the budget
is out of reach with this pattern and array under the present rules.

The first CI run of the compact column did not finish within CI's 120 minutes. Its spec
check took 6,295 s, two of the five corner macro runs (ff_hot among them) were stopped by
the macro bench's 50-minute time-out, and the job was stopped during the faults. The compact
column is not the cause. Side by side on one machine, the full pattern at ff_hot (``signoff
sim signoff/kabru_bank.toml macro --corner ff_hot --at vdd=1.98``, 2026-12-26) took 1,796 s
and 116,954 transient iterations with the compact column and 1,810 s and 115,173 iterations
with the first drawing, and 30-cycle runs at tt took 12,261 and 12,216 iterations. Five
30-cycle runs at once took 15.7 ms an iteration, against 12.7 ms for one run alone, so the
macro runs of that CI run were about 1.6 times slower than the same runs here. The time-out
stays at 50 minutes. A machine that slow would take the whole CI run past 120 minutes
anyway, because the six macro runs fill two rounds of the five runs that fit in memory.

A mismatch sample of the trim bench now measures only what its rows judge: the offset
before trim, the code, the offset after trim and the two full-scale thresholds for the
cover. The step sweep stays on each corner's nominal run, which trim_step judges, and
TRIM_SAMPLE_STEPS=1 brings it back on every sample (make trim-mismatch sets it). On five
samples at tt (``signoff sim signoff/kabru_bank.toml trim --corner tt --samples 5``, with
and without TRIM_SAMPLE_STEPS=1, extracted compact column, 2026-12-26) the offset before
trim (2.402 to 4.512 mV) and the offset after trim (0.513 to 1.392 mV) printed the same on
every sample. The cover printed the same on samples 1 and 3 and moved by 0.115 to 0.116 mV
on samples 2, 4 and 5 (23.072 against 23.188 mV at the least), within the 0.2 mV to which
the full-trim threshold is bisected, because that search shares its deck with the inner
positions in one run and not in the other.

The final CI run of the compact column (``bash .ci/run`` on a clean clone, 2026-12-26,
8 cores, five runs at once from the free memory) ended SIGNOFF PASS on both configurations.
It took 17,394 CPU s in all (17,111 s user and 283 s system, ``/usr/bin/time -v`` around the
whole command) and 69 minutes of wall time, of which the spec check took 3,366 s, the faults
637 s and the sense column's configuration about 2 minutes. Its logs give:

================================ ============== ====================================== ==============
Bench                            CPU s          Source                                 Change
================================ ============== ====================================== ==============
macro, 5 corners and 1.5 V       10,908         ngspice elapsed time (1,448 to         +1,550
                                                2,031 s a run)
trim, 35 runs                    about 2,160    file times (53 to 110 s a run)         -1,670
model, 5 corners                 about 1,930    file times (351 to 415 s a corner)     +210
timing_check, 5 corners          845            ngspice elapsed time                   -107
bit-cell benches and mismatch    about 450      file times of the 105 runs             none
faults (3)                       about 1,180    file times (the trim fault's five      not comparable
                                                runs 1,155 s)
sense_column configuration       about 280      file times of its three trim runs      -20
flow and logic                   about 85       file times                             none
================================ ============== ====================================== ==============

The change is against the CI run of 2026-12-26 that landed with the first drawing (17,475
CPU s). File times give the wall time of each single-threaded run, a little above its CPU
time, so the list adds up to about 17,800 s against the 17,394 s measured. The lean trim
samples saved about 1,670 s and timing_check 107 s, while the model bench took about 210 s
more. The macro runs took 1,811 to 2,031 s at the five corners, against 1,368 to 1,743 s in
the earlier run, while the side-by-side runs above gave the compact column 1.5% more
iterations than the first drawing at ff_hot, so the machine was slower that day by about
as much as the savings. The faults were
estimated from their wall time in the earlier run, so their two figures do not compare.

A second CI run on a clean clone, after changes to the documents and the pending list only,
printed the same figures and took 16,880 CPU s (16,597 s user and 283 s system) and 67
minutes, with the spec check at 3,252 s and the faults at 619 s.

The sum, 290 CPU minutes (281 in the second run), is a miss of the budget of 190, and a
2-core machine would need about 145 minutes, past CI's 120. The six macro runs alone take 182 CPU minutes in this run.

The final CI run of the column with isolated amplifier inputs (``bash .ci/run`` on a clean
clone, 2026-12-27, 8 cores, JOBS=5) took 16,536 CPU s in all (16,125 s user and 410 s
system, ``/usr/bin/time -v`` around the whole command) and 69 minutes of wall time, of
which the spec check took 3,120 s and the faults 808 s. Its logs give:

================================ ============== ====================================== ==============
Bench                            CPU s          Source                                 Change
================================ ============== ====================================== ==============
macro, 5 corners and 1.5 V       8,964          ngspice elapsed time (1,284 to         -1,944
                                                1,637 s a run)
trim, 35 runs                    about 3,770    file times of each run folder          +1,610
model, 5 corners                 about 1,430    file times (254 to 334 s a corner)     -500
timing_check, 5 corners          571            ngspice elapsed time                   -274
bit-cell benches and mismatch    about 410      file times of the 105 runs             -40
faults (3)                       about 1,480    file times of their 11 runs            not comparable
sense_column configuration       about 300      152 s of wall time for its trim rows   about +20
flow and logic                   about 85       file times                             none
================================ ============== ====================================== ==============

The change is against the final CI run of the compact column above. The trim bench now
measures the offset after trim through each of the four read-mux columns, one run each
with that column's 16 cells, so a sample takes about twice as long; every column is judged
by offset_after_trim. The macro runs took less time than in that run on a machine with
fewer other runs, and a CI run of this design earlier that day, with other simulations on
the machine, took 1,753 to 1,900 s a macro run. The sum is a miss of the budget of 190
CPU minutes: 276 CPU minutes.

Controller bench and reset test
-------------------------------

The logic bench runs the calibration controller's RTL in Icarus with the real-number
amplifier and macro models. It compiles and runs two testbenches, and it prints the count of
failed checks (``failures``) and of controller outputs found unknown or off their reset
value (``reset_unknowns``). You run it with::

   signoff sim signoff/kabru_bank.toml logic --corner tt --out build/logic_tt -j 1

Both rows sit at tt only, because no process corner, supply or temperature bears on RTL and
the models. The bench needs iverilog and vvp on the path and model/kabru_bank_model.sv in the
tree. A missing tool or source, a compile error, a time-out, a line that it cannot parse or a
missing DONE line makes it exit non-zero without a figure. Each testbench's output is kept in
the run folder as logic_tb.log and reset_tb.log.

Calibration checks
~~~~~~~~~~~~~~~~~~

benches/logic_tb.sv runs the controller with four kabru_sense_amp_model amplifiers and
calibrates them once for each line of tests/cases/logic_offsets.txt. The offsets are given
in steps of the model's first trim bit (0.02, 0.48, 0.52 and 0.98 of a step in both signs, on
magnitudes 0 to 7, so that every magnitude bit is kept and dropped, and 9.3 and -12 steps
beyond the range). Each offset is applied as a held input difference, which the model adds to
its own offset, so the case file can set it at run time. SAE fires 1.9 ns after every rising
edge, and round_en is cal_done registered on the rising edge, as in the core.

Every calibration is checked for:

* cal_done on the planned falling clock edge
* the trim word held after cal_done
* sign and magnitude of every code (magnitude 7 beyond the range)
* the residue that the model sums at a firing with round_en, at most half a step within 8
  steps of offset

The controller registers on the falling clock edge. It spends 4 settle cycles and then 4
decisions, so cal_mode rises on the 4th falling edge after rst_n rises and cal_done on the
8th. With rst_n released 2 ns after a rising edge, as in the bench, cal_done rises 73 ns
after release at 100 MHz, and the first access is accepted on the next rising edge.

The access check runs kabru_bank_model with the offsets 9.3, -13.5, 20.0 and -1.4 mV.
While cal_done is low, it attempts an access on every rising edge, a write of the inverse of
the stored pattern followed by a read of the same word. It does so after power-up, and again
with rst_n held low for 128 cycles and through the search of a recalibration. dout must
keep the value that calibration alone gives it at every clock edge, since in a search cycle
dout carries the amplifiers' decisions on equal inputs. All 64 words written after the
first calibration must read back unchanged after the recalibration. The final codes of the
macro model's amplifiers are checked as above.

Reset test
~~~~~~~~~~

benches/reset_tb.sv runs the controller with four amplifier models whose offsets give
nonzero codes. It counts, at each check point, the 18 outputs (cal_mode, trim[15:0],
cal_done) that are unknown or off their reset value of zero while reset is asserted or just
released, and the outputs that are unknown at every falling edge of the calibration that
follows.

.. list-table:: Reset cases
   :header-rows: 1

   * - Case
     - Stimulus
     - Check points
   * - Power-up
     - rst_n unknown at time zero, low at 1 ns, released at 3 ns, before the first clock
       edge at 5 ns
     - 2 in reset, then 8 falling edges to cal_done
   * - Reset after calibration
     - rst_n low 3 cycles after cal_done, across one falling edge
     - 3 in reset, then 5 falling edges of the recalibration
   * - Reset during calibration
     - rst_n low 5 cycles into that recalibration, after its first decision, when the trim
       word is 4c4c (hexadecimal)
     - 3 in reset, then 8 falling edges to cal_done

The registers reset on the falling edge of rst_n. A testbench that starts with rst_n low
shows no such edge, and all 18 outputs stay unknown in Icarus, while a library flop's reset
acts on the level. The power-up case therefore starts with rst_n unknown, and the RTL is
unchanged. A second controller with rst_n low from time zero is reported on a NOTE line (18
of 18 outputs unknown), which is not counted.

Results
~~~~~~~

Both runs used ``signoff sim signoff/kabru_bank.toml logic --corner tt --out
build/logic_tt -j 1`` on 2026-12-25, on RTL and the real-number models (no schematic or
layout is simulated). The faulty run was made on a copy of the tree with
tests/faults/sar_keeps_wrong_decision.patch applied.

.. list-table:: Logic bench at tt, 2026-12-25
   :header-rows: 1

   * - Controller
     - Checks
     - failures
     - reset_unknowns
   * - As designed
     - 74 calibration and access, 29 reset
     - 0
     - 0
   * - Keeps a bit on the wrong decision
     - 74 calibration and access, 29 reset
     - 56
     - 0

With the fault, every one of the 24 offsets in the case file and the 4 of the macro model
ends on a wrong code. An offset of 0.02 of a step ends at magnitude 7 with a residue of -7.48
steps, and the offsets beyond the range end at magnitude 0. cal_done still rises on the 8th
falling edge and no early access gets through, so the 18 checks of timing, trim hold and access pass.
The reset test does not see this fault. The whole bench takes under a second.

Model
-----

The real-number model (model/kabru_bank_model.sv) has the macro's pins. It holds the 16 by
16 array, the calibration controller of rtl/ and four amplifier models, and times each read
from its blocks. RWL rises ``CLOCK_REGISTER_NS + DECODE_WORDLINE_NS`` after the clock edge
and SAE fires at ``SENSE_ENABLE_NS``. The differential at the amplifier is then the bitline's
discharge over that interval, ``READ_CURRENT_UA / BITLINE_CAPACITANCE_FF`` times the time
from RWL to SAE, up to ``SWING_LIMIT_MV``. The amplifier adds its offset and trim, decides
``RESOLVE_NS + TAU_NS ln(100 mV / |d|)`` after SAE, and dout follows ``LATCH_OUTPUT_NS``
later. In a calibration cycle no word line rises, the inputs are equal and SAE fires at
``CALIBRATION_SENSE_ENABLE_NS``. The controller reads dout on the falling edge, as in the
macro, and before cal_done neither a write nor a read acts.

Model bench
~~~~~~~~~~~

The model bench (``signoff sim signoff/kabru_bank.toml model --corner CORNER``) takes every
parameter from block runs at the same corner, on the extracted sense column with the rest
schematic, and none from the macro's access time:

======================================= =============================== ==================================================
Parameter                               Run                             Measure
======================================= =============================== ==================================================
CLOCK_REGISTER_NS                       timing check deck               slowest address register, clock to output
DECODE_WORDLINE_NS                      timing check deck               clock to RWL, less the register
SENSE_ENABLE_NS                         timing check deck               clock to SAE in a read
CALIBRATION_SENSE_ENABLE_NS             timing check deck               clock to SAE in a calibration cycle
BITLINE_CAPACITANCE_FF                  bitline deck                    20 uA drawn from rbl0, 50 to 250 mV below VDD
READ_CURRENT_UA                         bitline deck                    row 0's cell over the same 200 mV after RWL
SWING_LIMIT_MV                          bitline deck                    sa_inb less sa_in 2.5 ns after RWL
OFFSETn_MV                              trim bench deck                 minus the threshold at trim zero
BIT0_MV, BIT1_MV, BIT2_MV, ROUND_MV     trim bench deck                 threshold shift of each unit alone (sign 1)
RESOLVE_NS, TAU_NS                      trim bench deck, slow SAE       SAE to decision at 30, 100 and 300 mV, slower edge
LATCH_OUTPUT_NS                         timing check deck               SAE to dout in the reads that change dout, slower
                                                                        edge, less the fitted resolve time at the model's
                                                                        read differential
======================================= =============================== ==================================================

The timing check deck is the one that scripts/timing_check.py types out (timing block,
decoders, a column of 16 cells and four sense columns), run with the macro bench's solver
settings. The bitline deck holds one sense column and 16 cells on its first pair. The
thresholds are bisected to 0.1 mV with the trim bench's cycles and search, and
trim_step_mv is the largest step between successive magnitude codes built from the three
weights. In the resolve run SAE rises as slowly as the timing block drives it (0.39 to
0.46 ns from 10% to 90%), because the trim bench's sharp SAE made the amplifier about
0.08 ns faster at tt. The slower output edge (dout rising) is fitted. The SR latch and
driver term is taken from the timing check deck's reads instead. There the amplifier sees
its inputs through the mux from floating bitlines, and the falling side is far below VDD
when SAE fires, so it decides and drives dout more slowly than from the resolve run's ideal
sources at the precharge level. The term is the read's SAE to dout delay (slower edge) less
the fitted resolve time at the model's own read differential, so the model's read takes
exactly the timing block's SAE to dout.

The model then runs in Icarus on a read sequence, and the macro runs on transistors with
the same sequence, stimulus, solver settings and array contents as the macro bench. The
sequence reads word (1, 3) through reset and calibration, once more after cal_done, then
word (15, 1) and word (1, 3) again, whose bits all differ. The access time of each is the
latest dout crossing after the clock edge, as the macro bench measures it, and
access_error_pct is their difference over the transistors' figure.

Results
~~~~~~~

Runs of the model bench with ``signoff sim signoff/kabru_bank.toml model --corner CORNER
--out build/final/CORNER -j 1``, 2026-12-25, nominal sample, extracted sense column. The
model's figures are from the model, the others from transistors.

================================ ========== ========== ========== ========== ==========
Figure                           tt         ss_cold    ff_hot     sf_cold    fs_hot
================================ ========== ========== ========== ========== ==========
Model access (ns)                2.492      none       1.947      none       2.245
Transistor access (ns)           2.788      none       2.163      none       2.540
access_error_pct (limit 15)      10.61      none       10.00      none       11.60
CLOCK_REGISTER_NS                0.281      none       0.219      none       0.261
DECODE_WORDLINE_NS               0.956      none       0.763      none       0.867
SENSE_ENABLE_NS                  1.657      none       1.318      none       1.507
READ_CURRENT_UA                  253.1      none       338.9      none       205.0
BITLINE_CAPACITANCE_FF           58.7       none       58.8       none       59.7
RESOLVE_NS                       0.320      none       0.249      none       0.315
TAU_NS                           0.053      none       0.034      none       0.040
LATCH_OUTPUT_NS                  0.628      none       0.462      none       0.521
trim_step_mv                     3.05       none       4.16       none       3.48
Macro read run CPU (s)           187        none       190        none       185
Whole bench CPU (s)              370        163        360        177        388
================================ ========== ========== ========== ========== ==========

In these runs the model met the specification's 15% at tt, ff_hot and fs_hot, and it always reads early.
Most of the gap is SAE, which the macro fires later than the timing block does. At tt the
timing block releases precharge (pre_n at half supply) 0.737 ns after the edge and fires
SAE at 1.657 ns, while the macro releases precharge at 0.796 ns and fires SAE at 1.720 to
1.851 ns, depending on the read. The word-line phase waits for pre_n to be seen high, so
the slower precharge hand-over of the full array delays SAE by the same amount and more.
At ff_hot the macro fires SAE at 1.443 to 1.447 ns against 1.318 ns. The rest comes from
the amplifier. The model's linear bitline reaches SWING_LIMIT_MV (845 mV at tt) by SAE,
while the timing block sees 434 mV at the amplifier when SAE fires, so the model resolves
about 0.035 ns early at tt.

The table above is from development runs made before the trim bench's measurement cycles
were lengthened. In them the bench stopped at ss_cold and sf_cold, because the thresholds of
the extracted column gave weights out of order (2.06, 1.86 and 1.10 mV for bits 0, 1 and 2
at ss_cold, minus 0.63 mV for bit 0 at sf_cold), and the bench fails when a unit of more
devices weighs less than one of fewer. Cycles of the macro's 10 ns period were tried there
and gave weights just as disordered, because SAE still fired 1.6 ns after the code
changed. Once the trim bench gave the code 3 ns to settle (First drawing of the sense column), the weights
came out in order at every corner, and the final CI run of 2026-12-25 gave
access_error_pct 10.57 (tt), 8.03 (ss_cold), 10.00 (ff_hot), 8.57 (sf_cold) and 11.56
(fs_hot), with the model at 2.493, 3.798, 1.947, 3.296 and 2.246 ns against the
transistors' 2.788, 4.130, 2.163, 3.605 and 2.540 ns. The weights at the cold corners were
still doubtful then (bit 0 equal to bit 1 at ss_cold, 4.40 mV), because they were bisected on
stale decisions. With the trim bench reading the latch outputs and the 0.52 um units, the
CI run of 2026-12-26 gave weights in binary order at every corner (2.19, 4.14 and 8.44 mV at
ss_cold), known to about 1 mV at the cold corners, and access_error_pct 9.91 (tt), 8.12
(ss_cold), 9.85 (ff_hot), 11.52 (sf_cold) and 10.66 (fs_hot). The access time does not use
the weights.

On the compact column the model missed at ff_hot. The CI run of that design, which did not
finish within CI's 120 minutes, gave access_error_pct from 11.46% to 16.92%, 16.92% at
ff_hot (model 1.766 ns, transistors 2.126 ns). The compact column's lighter output nodes
took the resolve run's latch and driver delay at ff_hot from about 0.46 ns (first drawing,
runs above) down to 0.291 ns,
while the macro's own SAE to dout barely moved. In the model bench's macro read run at
ff_hot, run again with the amplifier's nodes saved (2026-12-26, read at 120 ns), the
amplifier saw 1.65 V and 0.84 V when SAE fired, took 0.30 ns to decide and 0.36 ns more to drive dout,
against 0.23 ns and 0.29 ns from the resolve run's sources at the precharge level. The
timing check deck, whose reads come from floating bitlines through the mux, gave 0.567 ns
from SAE to dout. The output term now comes from those reads (Model bench, above). Runs of
``signoff sim signoff/kabru_bank.toml model --corner CORNER -j 1`` on 2026-12-26 (extracted
sense column, nominal sample) then gave:

========== ============ ============ ================ ================== ==================
Corner     Model (ns)   Transistors  access_error_pct LATCH_OUTPUT_NS,   LATCH_OUTPUT_NS,
                        (ns)                          resolve run (ns)   from the reads (ns)
========== ============ ============ ================ ================== ==================
tt         2.342        2.540        7.78             0.390              0.504
ss_cold    3.488        3.785        7.84             0.645              0.782
ff_hot     1.857        2.126        12.64            0.291              0.382
sf_cold    3.021        3.338        9.50             0.566              0.679
fs_hot     2.141        2.307        7.19             0.323              0.423
========== ============ ============ ================ ================== ==================

The model still reads early at every corner, by the later SAE of the full array described
above (0.12 to 0.18 ns at ff_hot), which stays the largest part of the gap at ff_hot.

With the amplifier inputs isolated and held, the bench stopped at ss_cold and sf_cold
(``bash .ci/run`` on a clean clone, 2026-12-27): its bitline run released the precharge
again 1.5 ns after recharging the bitline, and rbl0 was still 61 mV below the supply at
ss_cold when RWL rose, because the precharge now also refills the selected column's held
input. The recharge now lasts 4.5 ns, about the clock's low half in the macro.
BITLINE_CAPACITANCE_FF now holds the bitline with the held input, and READ_CURRENT_UA is
the current that gives rbl0's slope on that capacitance. rbl0 falls ahead of the held
input, which follows through the mux and the isolation pfet, so READ_CURRENT_UA is above
the cell's own current: it is a fitted parameter of the model's linear bitline, not a
measure of the cell. The CI run of the final design (``bash .ci/run`` on a clean clone,
2026-12-27, extracted sense column, nominal sample) gave:

========== ============ ============ ================ ================ ===============
Corner     Model (ns)   Transistors  access_error_pct READ_CURRENT_UA  BITLINE_CAP. FF
                        (ns)
========== ============ ============ ================ ================ ===============
tt         2.549        2.762        7.72             355              104.0
ss_cold    3.815        3.972        3.96             214              94.5
ff_hot     2.015        2.068        2.58             503              107.5
sf_cold    3.324        3.623        8.25             402              91.7
fs_hot     2.315        2.312        0.14             289              107.9
========== ============ ============ ================ ================ ===============

The model now reads early at four corners and 0.003 ns late at fs_hot. In the same runs
the timing check deck saw 228 to 351 mV at the amplifier when SAE fired, and the model's
linear bitline reached 450 to 1,106 mV, while the macro read runs, with the macro bench's
settings, fired SAE up to 0.22 ns after the timing block.

The bench costs about 6 CPU minutes a corner, of which the macro read run (13 cycles,
130 ns) takes about 190 s and the timing check deck about 120 s. The macro read run at tt
took between 187 s and 239 s in four runs, with other simulations sharing the machine. At
five corners the bench adds about 30 CPU minutes to CI (CPU time).

Trim-unit fault
~~~~~~~~~~~~~~~

``make model-tt`` runs the bench at tt, then on a copy with
tests/faults/trim_two_weight_unit.patch applied and its GDS rebuilt (``make layout``), and
prints trim_step_mv for both. The runs below were made the same way outside the target,
with the copy in build/fault_copy (rsync of the clone without build/ and .git, ``patch
-p1``, ``make cosim layout``), on 2026-12-25 at tt, extracted sense column:

=================== ========== ========== ========== ========== ============ ===================
Netlist             BIT0_MV    BIT1_MV    BIT2_MV    ROUND_MV   trim_step_mv access_error_pct
=================== ========== ========== ========== ========== ============ ===================
As designed         3.047      5.732      11.787     1.680      3.047        10.61
2-weight unit of 1  2.910      3.154      11.748     1.543      5.684        10.63
=================== ========== ========== ========== ========== ============ ===================

With the 2-weight unit built from the LSB's two devices, magnitude 3 carries about two
units and magnitude 4 four, so the largest step grows from 3.05 mV to 5.68 mV (code 3 to
4), and the model calibrates with those weights. The fault leaves the access time alone.
``make model-tt`` was then run once as a whole on 2026-12-25 and gave the same figures in
both rows.

Routed controller
-----------------

The calibration controller goes through the stock OpenROAD flow on sky130hd with ``make
flow``, which runs scripts/flow.py on flow/config.mk and flow/constraint.sdc in
build/flow/run. The script prints the router's violations and the worst setup and hold
slack over both Liberty corners after routing, from parasitics extracted on the routed
layout. It prints no figure and exits non-zero when the flow fails or takes more than 20
minutes, or when a report is missing or holds a line that it cannot read. In CI the same
script is the command bench ``flow``, whose rows sit at tt alone.

============================= ==============================================================
Setting                       Value
============================= ==============================================================
Clock                         10 ns, 0.1 ns uncertainty, propagated after the clock tree
Corners (CORNERS)             slow (ss_100C_1v60) and fast (ff_n40C_1v95), repaired and timed
Derate                        0.95 early, 1.05 late, on cells and nets
HOLD_SLACK_MARGIN             0.1 ns
Floorplan                     CORE_UTILIZATION 30, PLACE_DENSITY 0.6
sa_out[3:0]                   arrives 0 to 3.65 ns after the rising edge, 0.44 ns slew
rst_n                         released 0 to 2.5 ns after the rising edge
trim, cal_mode, cal_done      must settle 1.5 ns before the rising edge, 1.8 fF load
============================= ==============================================================

The controller samples sa_out on the falling edge, so its arrival is timed from the
amplifier's decision in a calibration cycle, not from the 6 ns access limit. The figure is
measured with ``flow/arrival.sh``, a 12-cycle macro run at ss_cold (1.62 V, -40 C) with the
extracted sense column that saves the latch outputs (218 s of CPU time). The SR latch and
driver add the latch-to-dout delay of a read in the same run, since dout changes in few
calibration cycles.

At ss, 1.62 V and -40 C the run of 2026-12-25 gave 3.69 ns, because a resolved decision
crossed mid-rail 2.60 ns after the edge and the latch and driver took 1.09 ns more. Two of
the four decisions (the sign decision at code 0 and the last one) did not resolve at all
in any amplifier, and dout kept its old value, which no input delay bounds
(calibration_cold_unresolved in signoff/pending). With the latch pfets at 0.15 um (Drawn
sense column, attempt 4, not kept) every decision resolved, the sign decision reaching
dout at 4.66 ns, 0.34 ns before the falling edge.

The flow's slow Liberty corner is at 100 C, so flow/constraint.sdc takes the arrival at
ss, 1.62 V and 105 C (``bash flow/arrival.sh 105``), where every decision resolved and dout
changed at most 3.64 ns after the edge, and sets 3.65 ns. The fast corner (ff, 1.95 V,
-40 C) gets the same figure. Its own arrival, at ff and 1.98 V, was not measured and is
expected to be earlier. ``python3 scripts/flow.py`` on 2026-12-25
gave:

================== ========== ========== =========
Figure             slow       fast       Result
================== ========== ========== =========
Setup slack (ns)   0.1429     0.8721     0.1429
Hold slack (ns)    0.6818     0.1427     0.1427
Route violations                         0
================== ========== ========== =========

The pairing that no row holds is the cold one. Runs of the same flow outside CI with the
slow corner's Liberty file replaced by sky130_fd_sc_hd__ss_n40C_1v60 gave a setup slack of
-0.066 ns with an arrival of 3.70 ns (the resolved decisions at -40 C), and -1.04 ns with 4.67 ns, because
the path from sa_out through the input buffer and three gates to a magnitude register
needs about 1 ns there. On the final design (output shields, 0.52 um trim units),
``bash flow/arrival.sh -40`` (2026-12-26) gave the sign decision still unresolved and the
three magnitude decisions resolved 2.70 to 2.78 ns after the clock edge, reaching dout at
4.16 ns. The same flow on a copy with the ss_n40C_1v60 library and sa_out_latest at 4.16 ns
gave a setup slack of -0.527 ns at the slow corner, 0.387 ns at the fast one, a hold slack of
0.144 ns and no route violation (``python3 scripts/flow.py``, outside CI). On the compact
column the same two runs (2026-12-26) gave, at -40 C, the sign decision and the last
magnitude decision unresolved in all four amplifiers and the other two resolved 2.66 and
2.72 ns after the edge, reaching dout at 3.76 ns, and at 105 C every decision resolved,
reaching dout at 2.98 ns. The flow on a copy with the ss_n40C_1v60 library and
sa_out_latest at 3.76 ns gave a setup slack of -0.126 ns at the slow corner, 0.787 ns at
the fast one, a hold slack of 0.144 ns and no route violation (125 s of user CPU). The
constraint keeps 3.65 ns at 105 C. The cure for both
cold cases is in the controller: sample sa_out on
the next rising edge, where dout has been stable for about 5 ns, and spend two cycles a
decision, so calibration takes four cycles more. That change reaches the trim bench, the
macro pattern, the model and the logic bench, and is not made yet.

The worst setup path runs from sa_out[0] through the input buffer, three gates and a
falling-edge register of the magnitude at the slow corner. The run took 80 s of CPU time
(69 s user, 11 s system) and 78 s from start to end, on one thread.

Trim drift window
-----------------

A trim code found at one supply and temperature was kept and the offset measured at
others with scripts/trim_drift.py, which calibrates through the controller and then
bisects the threshold with the code frozen and round_en on. The runs were
``make trim-drift-window`` with DRIFT_AT set to 1.8 V and 27 C, to 1.62 V and -40 C and to
1.98 V and 105 C, seeds 11 to 15, tt process, schematic sense column, 2026-12-25. Each
calibration point was measured at the nominal point, at four temperatures at 1.8 V, at four
supplies at 27 C and at the four extremes of supply and temperature.

The runs were made first with the trim bench's 4.8 ns measurement cycles and then again,
with the same seeds and conditions, after the cycles were lengthened to 6.2 ns (First drawing of the
sense column). The figures below are from the second set. Its worst figures differed from the
first set's by at most 0.08 mV, with one change of verdict noted below.

Calibrated at 1.8 V and 27 C, the worst offset over the five samples and 13 conditions was
5.09 mV (seed 13 at 1.62 V and -40 C), so that code holds the specification's 6 mV
everywhere in the range. Calibrated at 1.98 V and 105 C, three conditions missed: 7.60 mV
at 1.62 V and -40 C, 6.14 mV at 1.8 V and -40 C and 6.02 mV at 1.62 V and 27 C (all seed
13; the last was 5.99 mV in the first set). Calibrated at 1.62 V and -40 C, nine of 13
conditions missed, up to 15.89 mV at 1.98 V and 105 C (seed 13). That
figure replaces the 12.03 mV of the first cut, whose amplifier had the smaller latch and
resets.

Every measured condition within 0.09 V and 67 C of its calibration point held 6 mV, and
every miss lay outside that window. The datasheet gives the table and that window as the
recalibration rule. The case stays open until the idle-cycle tracking mode is built, since
a code found cold at low supply still misses at the opposite extreme.

The runs were repeated on 2026-12-26 with the 0.52 um trim units and the trim bench's
decisions read from the latch outputs, with the same seeds and conditions
(``python3 scripts/trim_drift.py --window --at VDD TEMP --seeds 11 12 13 14 15 -j 2`` with
its own --out for each point, schematic sense column). The wider units scale every step and
so every drift. Calibrated at 1.8 V and 27 C, the code now misses at 1.98 V and 105 C
(7.22 mV, seed 13) and holds everywhere else, at most 5.29 mV. Calibrated at 1.98 V and
105 C, only 1.62 V and -40 C misses (7.00 mV). Calibrated at 1.62 V and -40 C, eight of 13
conditions miss, up to 14.60 mV at 1.98 V and 105 C. The window of 0.09 V and 67 C still
holds on every measured condition, and every miss still lies outside it.

The same three runs on the schematic with the compact column's devices (8 um by 0.5 um
input pair, 2 um read mux, eight fixed units a side; 2026-12-26, 39 to 40 CPU minutes a
point with -j 2 or -j 3) found smaller codes, because the untrimmed offsets are smaller:
magnitudes 0 to 1 at 1.8 V and 27 C and at 1.98 V and 105 C, 0 to 3 at 1.62 V and -40 C.
Calibrated at 1.8 V and 27 C the code held at all 13 conditions, at most 5.04 mV (seed 13
at 1.62 V and -40 C), and calibrated at 1.98 V and 105 C it held at all 13, at most
5.39 mV (seed 15, same condition). Calibrated at 1.62 V and -40 C, seven of 13 conditions
missed, up to 12.79 mV at 1.98 V and 105 C (seed 13, code 3 of sign 1). The window of
0.09 V and 67 C holds on every measured condition, and every miss lies outside it. The
datasheet's table is from these runs.
