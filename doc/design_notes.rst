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

Drawn sense column, kickback and floating inputs
------------------------------------------------

.. figure:: figures/sense_column_layout.png

   The drawn sense column, turned a quarter turn, with the precharge row on the left and the
   trim unit drivers on the right. Metal1 is blue, metal2 orange, metal3 magenta and metal4
   teal. It is written by ``make layout-picture`` from the GDS of ``make layout``.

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

The figures below are from ``make kickback`` of 2026-12-25 on the extracted layout
(capacitance only).

========================================================  ======================  ==========================
Figure                                                    tt                      ss_cold
========================================================  ======================  ==========================
Kickback on the higher amplifier input (mV)               306                     259
Kickback on its read bitline (mV)                         275                     224
Threshold with floating inputs (mV)                       2.78 to 2.96            0 to 4.63, not resolved
Threshold with inputs through 1 kohm, same decks (mV)     2.59 to 2.78            0 to 4.44, not resolved
Trim bench offset_before_mv (mV)                          2.64                    none, the bench stopped
========================================================  ======================  ==========================

The fall reaches its lowest point about 300 ps (tt) and 375 ps (ss_cold) after SAE rises,
just after the latch has decided on the 400 mV input (245 ps and 282 ps), so it does not
change a read. At tt the floating threshold lies 0.19 mV above the driven one in the same
decks and 0.23 mV above the trim bench's. Both differences are about one bisection step, so
floating inputs move the offset at tt by a few tenths of a millivolt at most.

At ss_cold every probe from 0.74 to 4.44 mV was still unresolved 2.95 ns after SAE, with
floating and with driven inputs, so the offset there is only known to lie between 0 and
4.6 mV. The trim bench stopped at ss_cold on the same netlist with "code-4: no decision
change within -14.8 to -0.4 mV", so it printed no offset_before_mv. Its bisection takes an
unresolved decision to lie within 0.1 mV of the threshold, which does not hold for the
extracted amplifier at ss_cold. ``make kickback`` therefore ends with an error at ss_cold.

Preset inputs settled too slowly
   The first kickback decks used the trim bench's 1.7 ns reset phase. Floating inputs were
   then up to 0.5 mV off their preset at SAE, with the sign of the previous decision, and
   the decisions near the threshold at tt alternated between 0 and 1. The kickback decks
   now run 10 ns cycles with SAE 6 ns into each, so the reset phase is about 7 ns as in the
   macro, and the decisions at tt are monotonic.
