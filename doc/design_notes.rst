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
