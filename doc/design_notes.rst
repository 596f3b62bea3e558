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
