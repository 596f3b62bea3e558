kabru-bank datasheet
====================

kabru-bank is a 256-bit synchronous SRAM macro on SKY130 (sky130A) for the header and
descriptor buffers of a network switch chip. It stores 64 words of 4 bits in a 16 by 16
array of WWL12T cells and completes one access in every cycle of a 100 MHz clock. The
cells of a row are bit-interleaved, so bit b of word w sits in column 4b + w, and a
multi-cell upset in one row hits four different words. A column-wise write word line
(WWL) selects the written word, so a write never disturbs the half-selected cells of its
row or of its columns, and the read ports are decoupled from the storage nodes, so a read
never flips a cell.

Each of the four StrongARM sense amplifiers carries a 4-bit sign-and-magnitude trim. After
reset the macro calibrates itself: a SystemVerilog controller searches every trim and
raises cal_done, and the macro ignores every access until then.

Block diagram
-------------

.. code-block:: text

                addr[5:0] din[3:0] we   clk                rst_n
                   |         |      |    |                   |
                   v         v      v    v                   v
             +-------------------------------+   +------------------------+
             | timing: input registers,      |<--| calibration controller |
             | phase logic, SAE replica      |   +------------------------+
             +-------------------------------+     ^ dout    | trim, cal_mode
               | ra[3:0]     | ca[1:0]   | pre_n wen sae     v           | cal_done
               v             v           |                             v
       +-------------+ +----------------+ |
       | row decoder | | column decoder | |
       | WL, RWL     | | WWL, csel      | |
       +-------------+ +----------------+ |
               |               |          v
       +----------------------------------------------+
       | array: 16 x 16 WWL12T cells                  |
       +----------------------------------------------+
               | wbl wblb rbl rblb, four columns a bit
               v
       +----------------------------------------------+
       | sense column x4: precharge, 4:1 mux, write   |----> dout[3:0]
       | driver, trimmed StrongARM, SR latch, driver  |
       +----------------------------------------------+

Layout and area
---------------

The sense column is drawn in Magic (layout/sense_column.tcl) as one placed cell, 16.0 um
wide (four bit-cell pitches) and 59.2 um tall, or 947 um2. Every figure marked "extracted"
below comes from its extracted netlist, capacitance only, inside a macro that is otherwise
schematic.

.. image:: figures/sense_column_layout.png
   :alt: The sense column, 16.0 um by 59.2 um, turned a quarter turn with the array edge on the left

The bit cell, the decoders and the timing block are not drawn, so the macro's footprint is
an estimate: the array on its planned 4 um by 3 um cell pitch takes 64 um by 48 um
(3,072 um2), the four sense columns beside each other 64 um by 59.2 um (3,789 um2), and the
routed controller a die of 3,882 um2, floorplanned at 30% utilisation (1,465 um2 of cells
after timing repair, 43% of the core, stock OpenROAD flow on sky130hd in the CI run named
under Results). That is about 10,740 um2, or 0.0107 mm2, before the decoders and the timing
block.

No block has feedback around an amplifier or biases itself: the sense amplifier is a
clocked latch, reset in every cycle, and the precharge, mux, write driver, decoders and
timing are switches and gates. So no stability or start-up row applies. The macro's own
start-up is reset and calibration, which the macro bench runs at every corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - 100 MHz clock, 50% duty. Inputs are captured on the rising edge
   * - rst_n
     - in
     - Active-low asynchronous reset of the controller. Calibration starts when it is
       released
   * - addr[5:0]
     - in
     - addr[5:2] selects the row, addr[1:0] the word in the row
   * - din[3:0]
     - in
     - Write data
   * - we
     - in
     - 1 writes din to addr, 0 reads addr. Every cycle after calibration is an access
   * - dout[3:0]
     - out
     - Read data, held until the next read
   * - cal_done
     - out
     - 1 once every trim is set. Accesses before it are ignored
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Nominal
     - Greatest
   * - Supply vdd (V)
     - 1.62
     - 1.80
     - 1.98
   * - Junction temperature (C)
     - -40
     - 27
     - 105
   * - Clock frequency (MHz)
     -
     - 100
     - 100

The macro is characterised at five corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C), ff_hot (ff, 1.98 V, 105 C), sf_cold (sf, 1.62 V, -40 C) and fs_hot (fs, 1.98 V,
105 C). At 1.5 V and tt, outside the guaranteed range, the macro bench read the pattern with
60 bit errors, all through read-mux column 2, which a run at finer time steps did not repeat
(see Known limitations, Simulated read figures).

Operation
---------

Every access takes one clock cycle. The rising edge captures addr, din and we. In a read,
the row's read word line (RWL) rises, every column of the row discharges one of its read
bitlines, the 4:1 mux passes the addressed word's four columns to the amplifiers, and SAE
fires from a replica of the decode path. While SAE is high, a pfet on each amplifier input
cuts it from the mux, and a hold capacitor keeps the differential that it decides on. dout
changes within the read access time and is held by an SR latch until the next read. In a write, WL rises on the row and WWL on the
written word's four columns, and only the cells with both raised are written. The falling
edge ends the word lines and SAE and starts the precharge of every bitline.

Reset and calibration
   Hold rst_n low for at least one falling clock edge, then release it. The controller
   waits four cycles, then runs four calibration cycles in which no word line rises,
   precharge and equalize stay on, and every amplifier decides on two equal inputs. The
   first decision sets the trim's sign against the offset, and the next three set the
   magnitude bits from the most significant. cal_done rises on the eighth falling edge
   after rst_n is released, and the rising edge after it captures the first access. When
   cal_done rises, a half-step unit joins the trim on the trimmed side, so the offset left
   is within half a step of zero. Writes and reads presented before cal_done are ignored,
   and the array keeps its contents. The address presented in the calibration cycles does
   not matter: each amplifier's inputs are cut from the read mux while it decides, so the
   code found holds for reads through all four columns of its sense column. dout follows
   the amplifiers' calibration decisions until cal_done rises and holds no read data before
   the first read.

Recalibration
   A trim code holds the amplifier's offset within 6 mV only near the supply and
   temperature at which it was found (see Trim drift). Pulse rst_n to recalibrate. The
   contents of the array are kept, since reset acts on the controller only, but no access
   is accepted until cal_done rises again, on the eighth falling edge after the release.

Timing diagram
--------------

Reset, calibration, one write and one read. One character is 1.25 ns, so a cycle is eight
characters, with the rising edges marked R and the falling edges after the release of rst_n
marked F:

.. code-block:: text

               R0      R1      R2      R3      R4      R5      R6      R7      R8      R9      R10     R11
   clk         /---\___/---\___/---\___/---\___/---\___/---\___/---\___/---\___/---\___/---\___/---\___/---\___
   rst_n       __________/-------------------------------------------------------------------------------------
   cal_mode    ____________________________________/-------------------------------\___________________________
   cal_done    ____________________________________________________________________/---------------------------
                           F1      F2      F3      F4      F5      F6      F7      F8
   addr din we xxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxxx==W=======R=====xxxxxxxxxx
   dout        ???????????????????????????????????????????????????????????????????????????????????Q============

rst_n is held low across the falling edge of cycle 0 and released 2.5 ns after R1.
cal_mode is set at F4, so the amplifiers fire in the four cycles that follow, and the
controller reads their decisions at F5 to F8, where cal_done rises. The inputs are ignored
until then (x). W is a write captured at R9, and R a read of the same address captured at
R10, whose data Q is valid on dout one read access time after R10. While cal_done is low,
dout shows the amplifiers' calibration decisions and carries no data (?).

Timing
------

The phase logic's own figures, clock edge at 50% to the named signal at 50% unless
stated, come from the timing bench (benches/timing_check.sp, typed out by
scripts/timing_check.py) with the extracted sense column. Each delay is found within its
own cycle. The three hazard margins are rows of the project's configuration and must stay
positive at every corner.

.. list-table:: Phase timing (ps), timing bench, extracted sense column
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Clock to input register output (slowest of 13)
     - 350
     - 512
     - 277
     - 445
     - 328
   * - Clock to WL, write
     - 1,288
     - 1,897
     - 1,025
     - 1,656
     - 1,177
   * - Clock to RWL, read
     - 1,228
     - 1,811
     - 976
     - 1,580
     - 1,121
   * - Clock to SAE, read
     - 1,850
     - 2,751
     - 1,470
     - 2,417
     - 1,673
   * - Clock to SAE, calibration
     - 1,305
     - 1,921
     - 1,038
     - 1,708
     - 1,171
   * - RWL to 100 mV on the read bitline
     - 65
     - 113
     - 42
     - 72
     - 67
   * - SAE after RWL (hazard row)
     - 620
     - 935
     - 492
     - 832
     - 549
   * - Precharge released before the word line rises (hazard row)
     - 330
     - 517
     - 236
     - 405
     - 303
   * - Word line off before precharge starts (hazard row)
     - 196
     - 297
     - 146
     - 256
     - 170

The figures are from the timing bench at each corner in the CI run of 2026-12-27 named
under Results (``bash .ci/run`` on a clean clone, amplifier inputs isolated while SAE is
high). Thresholds are at 50% of the supply except the hazard rows,
which take pre_n at 90% and the word line at 10%. The benches present addr, din and we
2.5 ns ahead of the rising edge and hold them to the next one. The input registers' setup
and hold were not characterised beyond that, so keep to that window.

Results
-------

Each row gives the figure from three sources: the first cut with every block as a
schematic (bash .ci/run on a clean clone, 2026-12-25), the macro with the compact sense
column extracted and its amplifier inputs isolated while SAE is high (bash .ci/run on a
clean clone, 2026-12-27, 69 minutes on 8 cores), and
the real-number model (model/kabru_bank_model.sv, run by the model bench in the same run,
with parameters from block simulations at the same corner on the extracted column).

.. list-table:: Results per corner
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Quantity
     - Source
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Pattern bit errors (limit 0)
     - schematic
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 
     - extracted
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Read access time, clock to dout (ns, at most 6)
     - schematic
     - 2.18
     - 3.34
     - 1.72
     - 2.75
     - 1.98
   * - 
     - extracted
     - 2.77
     - 4.17
     - 2.10
     - 3.51
     - 2.40
   * - 
     - model
     - 2.55
     - 3.82
     - 2.02
     - 3.32
     - 2.32
   * - Model against transistors (%, at most 15)
     - model
     - 7.7
     - 4.0
     - 2.6
     - 8.2
     - 0.1
   * - Amplifier input at SAE, least (mV)
     - schematic
     - 584
     - 428
     - 761
     - 402
     - 668
   * - 
     - extracted
     - 151
     - 101
     - 232
     - 101
     - 171
   * - Supply current, reads and writes alternating (mA, at most 0.5 at tt)
     - schematic
     - 0.216
     - 0.188
     - 0.279
     - 0.185
     - 0.267
   * - 
     - extracted
     - 0.327
     - 0.280
     - 0.412
     - 0.276
     - 0.396
   * - Read static noise margin (mV, at least 180)
     - schematic
     - 655
     - 621
     - 631
     - 516
     - 746
   * - Write margin (mV, at least 500)
     - schematic
     - 844
     - 658
     - 1,029
     - 791
     - 889
   * - Half-select disturb (mV, at most 300)
     - schematic
     - 37.6
     - 25.9
     - 44.4
     - 25.6
     - 59.1

The model's access time is shorter than the transistors' at four corners, by 2.6% at ff_hot
to 8.2% at sf_cold, and 0.1% longer at fs_hot. The gap comes mostly from SAE, which fires up
to 0.22 ns later in the macro than in the
timing block from which the model takes it (the model bench's macro read runs in the same
CI run, with the macro bench's settings). Over 30 mismatch samples each at their own corners (sf_cold,
ss_cold and fs_hot), the bit cell's least read SNM was 428 mV, its least write margin
589 mV and its largest disturb 72 mV, on the schematic.

.. image:: figures/access_corners.png
   :alt: Read access time over corners, schematic, extracted and model

The read static noise margin is the smaller lobe's largest square on the read butterfly,
with the read word line high. The write margin is how far WL and WWL can both be lowered
below the supply and still flip the cell.

.. image:: figures/butterfly_tt.png
   :alt: Read butterfly of the bit cell at tt

.. image:: figures/write_margin.png
   :alt: Write margin trials at every corner

Trim
----

Each amplifier's offset is nulled by a binary-weighted trim of nfet_01v8 gate-capacitor
units on its integrating nodes, with a sign bit that chooses the side. The step is the
input-referred change of threshold between neighbouring codes, and the largest step over
the codes must stay under 6 mV.

.. image:: figures/trim_tt.png
   :alt: Threshold against signed trim code at tt

.. list-table:: Trim, nominal sample, largest step (mV)
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Netlist
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - schematic
     - 3.91
     - 2.19
     - 5.28
     - 2.88
     - 4.87
   * - extracted
     - 4.03
     - 5.16 (bound)
     - 5.31
     - 5.39 (bound)
     - 4.71

Every read passes one of the four read-mux columns of its sense column, while the trim is
found through whichever column the calibration cycles select. The amplifier's inputs are
cut from the mux while it decides, so the offset after trim is the same through every
column to within 0.12 mV at tt and 0.14 mV at ff_hot, and the figures below are the worst
over the four columns. Over 30 fixed-seed mismatch samples at tt on the extracted column, the offset
before trim was at most 9.08 mV and after trim at most 1.83 mV, against a limit of
6 mV, and the trim range exceeded the untrimmed offset by at least 19.02 mV (CI run named
under Results). The same 30 samples at the extreme corners were run with ``signoff sim
signoff/kabru_bank.toml trim --corner CORNER --samples 30`` on the extracted column
(2026-12-27), and the range covered every sample at each of them:

.. list-table:: Trim over 30 mismatch samples, extracted, worst over the four columns (mV)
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
   * - Offset after trim through any column, worst (limit 6)
     - 3.75
     - 3.75
     - 2.15
     - 2.42
   * - Range less untrimmed offset, least
     - 7.37
     - 12.97
     - 27.92
     - 24.33
   * - Samples not covered
     - 0
     - 0
     - 0
     - 0

With the calibration address on each column in turn, and changing every
cycle, samples 1 to 5 at tt found the same codes, and their offsets after trim agreed within
0.06 mV (``make trim-calibration-address``, 2026-12-27).

The amplifier's input-referred noise is an estimate from a .noise analysis, integrated over
the integration window's noise bandwidth and referred to the held inputs, because ngspice
has no periodic noise analysis: 438 uV rms at tt and 364 uV at ss_cold (``make noise``,
extracted, 2026-12-27). On the column before its inputs were isolated, with the estimate of
then (678 uV) in the calibration cycles, the code found at tt changed on 6 of the 30 samples
and the worst offset after trim rose from 1.95 mV to 2.68 mV (``make trim-noise``,
2026-12-26); that run was not repeated.

At ss_cold and sf_cold the amplifier leaves inputs within about 1 to 2 mV of its threshold
unresolved in the 3 ns that SAE stays high, so the thresholds there are known only as
bands. The trim bench counts each such threshold at the unfavourable edge of its band, so
the extracted step at those corners in the table is an upper bound, not a measured step.
The trim step is larger at the hot corners than at the cold ones, because the units are
gate capacitors whose charge follows the overdrive, so the range is narrowest at ss_cold.

Trim drift
----------

The trim is found once, after reset. A unit's step follows the input pair's overdrive,
while threshold mismatch does not, so a code found at one supply and temperature is off at
another. The table gives the largest offset left over five mismatch samples when the code
found at one point (the column heading) is kept at another (the row), from
scripts/trim_drift.py with --window and --at set to each calibration point (what
``make trim-drift-window`` runs, each point with its own output folder), tt process,
schematic sense column with the compact column's devices before its inputs were isolated
(8 um by 0.5 um input pair, 2 um read mux), seeds 11 to 15, 2026-12-26, not rerun since. Figures over the 6 mV limit are marked with an
asterisk.

.. list-table:: Offset left with a frozen code (mV), worst of five samples
   :header-rows: 1
   :widths: 14 16 20 20 20

   * - Supply (V)
     - Temperature (C)
     - Found at 1.62 V, -40 C
     - Found at 1.80 V, 27 C
     - Found at 1.98 V, 105 C
   * - 1.62
     - -40
     - 0.70
     - 5.04
     - 5.39
   * - 1.62
     - 27
     - 3.41
     - 3.33
     - 3.97
   * - 1.62
     - 105
     - 5.93
     - 1.80
     - 2.74
   * - 1.71
     - 27
     - 5.17
     - 2.59
     - 3.71
   * - 1.80
     - -40
     - 4.44
     - 3.35
     - 4.61
   * - 1.80
     - -7
     - 5.70
     - 2.65
     - 4.03
   * - 1.80
     - 27
     - 6.93 *
     - 1.95
     - 3.47
   * - 1.80
     - 60
     - 7.98 *
     - 1.80
     - 3.00
   * - 1.80
     - 105
     - 9.39 *
     - 2.71
     - 2.39
   * - 1.89
     - 27
     - 8.69 *
     - 1.86
     - 3.27
   * - 1.98
     - -40
     - 8.19 *
     - 1.86
     - 4.00
   * - 1.98
     - 27
     - 10.44 *
     - 2.59
     - 3.09
   * - 1.98
     - 105
     - 12.79 *
     - 4.09
     - 2.12

A code found at the nominal point or at 1.98 V and 105 C held 6 mV at every measured
condition, at most 5.04 mV and 5.39 mV (both at 1.62 V and -40 C). A code found cold at
low supply is the most sensitive, because the step there is the smallest, so the code is
the largest and overcorrects once the step grows with the supply: it missed at seven of
the 13 conditions, up to 12.79 mV at 1.98 V and 105 C. Every condition measured within
0.09 V and 67 C of its calibration point stayed within 6 mV, and every condition that
exceeded 6 mV lay outside that window.

Calibrate near 1.8 V and 27 C when you can. A code holds while the supply stays within
0.09 V and the temperature within 67 C of the point where cal_done rose. Outside
that window, pulse rst_n to recalibrate. Note that the window rests on five samples at the
tt process and on the points in the table, not on a continuous sweep.

Model
-----

model/kabru_bank_model.sv is a real-number SystemVerilog model of the macro with its pins,
for system simulation. It runs the controller's own RTL and four amplifier models
(model/sense_amp_model.sv), each with an offset, the weights of its three trim bits and
the half-step unit, and a resolve time that grows with the logarithm of the input's
smallness, so it calibrates like the transistors and leaves a residue. A read's access
time is the sum of its blocks: clock buffer and register, decode and word line, bitline
discharge to the differential at SAE, SAE replica, regeneration, SR latch and driver.
Compile it with its two sources:

.. code-block:: text

   iverilog -g2012 model/kabru_bank_model.sv model/sense_amp_model.sv rtl/calibration_controller.sv your_testbench.sv

Its parameter defaults are tt figures of the extracted column from development runs of
2026-12-27: READ_CURRENT_UA is 389 against 355 in the table below, and the others are
within 6% of it. Take the parameters of the corner you simulate from the table below. Set the offsets
(OFFSET0_MV to OFFSET3_MV) to study calibration. LATCH_OUTPUT_NS is the SR latch and driver
term of a read, taken from the timing block's reads, so the model's read matches the
timing block's SAE to dout.

.. list-table:: Model parameters from the model bench of the extracted run
   :header-rows: 1
   :widths: 34 13 13 13 13 13

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - CLOCK_REGISTER_NS
     - 0.296
     - 0.445
     - 0.232
     - 0.384
     - 0.274
   * - DECODE_WORDLINE_NS
     - 0.931
     - 1.366
     - 0.744
     - 1.196
     - 0.846
   * - SENSE_ENABLE_NS
     - 1.850
     - 2.751
     - 1.470
     - 2.417
     - 1.672
   * - CALIBRATION_SENSE_ENABLE_NS
     - 1.305
     - 1.921
     - 1.038
     - 1.706
     - 1.175
   * - READ_CURRENT_UA
     - 355
     - 214
     - 503
     - 402
     - 289
   * - BITLINE_CAPACITANCE_FF
     - 104.0
     - 94.5
     - 107.5
     - 91.7
     - 107.9
   * - SWING_LIMIT_MV
     - 775
     - 474
     - 1,106
     - 450
     - 1,087
   * - RESOLVE_NS
     - 0.325
     - 0.443
     - 0.270
     - 0.360
     - 0.333
   * - TAU_NS
     - 0.037
     - 0.052
     - 0.027
     - 0.044
     - 0.031
   * - LATCH_OUTPUT_NS
     - 0.449
     - 0.702
     - 0.340
     - 0.613
     - 0.383
   * - BIT0_MV
     - 3.93
     - 2.67
     - 5.25
     - 3.41
     - 4.68
   * - BIT1_MV
     - 7.59
     - 4.77
     - 10.28
     - 6.24
     - 9.22
   * - BIT2_MV
     - 15.16
     - 9.84
     - 20.34
     - 12.49
     - 18.35
   * - ROUND_MV
     - 1.88
     - 1.25
     - 2.57
     - 1.55
     - 2.33
   * - trim_step_mv (printed)
     - 3.93
     - 2.67
     - 5.25
     - 3.41
     - 4.68

Note that the trim weights at ss_cold and sf_cold are known only to 1 to 2 mV, because
decisions within about 1 mV of a threshold do not resolve there while SAE is high (the
bench counted 39 and 38 such decisions). The access time does not depend on them.

Known limitations
-----------------

Calibration at the cold corner
   On the extracted column at ss, 1.62 V and -40 C, the amplifier leaves small inputs
   unresolved while SAE is high, and the SR latch then keeps the previous decision. In the
   trim bench, inputs within about 1 to 2 mV of the threshold stayed unresolved 2.95 ns
   after SAE. Reads are not affected, since the amplifier sees at least 101 mV when SAE
   fires (macro bench at ss_cold in the CI run named under Results). In a 12-cycle macro run
   at ss, 1.62 V and -40 C (flow/arrival.sh -40, 2026-12-27, nominal sample) three of the
   four decisions of every amplifier resolved 2.51 to 2.72 ns after the clock edge and
   reached dout by 4.09 ns, and the third did not resolve by the falling edge (a macro bench
   deck, whose time steps do not resolve the decision, see Simulated read figures). An
   unresolved decision happens only for inputs that small, so it is expected to cost no
   more than about 2 mV of residue, which was not measured. For the smallest residue,
   calibrate near 1.8 V and 27 C. A code found there held within 5.04 mV at 1.62 V and
   -40 C on the schematic of the column before its inputs were isolated (see Trim drift).

Read margin at the cold corner
   At ss_cold the amplifier sees at least 101 mV when SAE fires (macro bench in the CI run
   named under Results, a figure of the bench's settings, see Simulated read figures),
   against at least 346 mV before its inputs were isolated. At that
   corner the latch nfets' thresholds add to more than the supply, so both integrating nodes
   fall most of the way before the latch engages, and a read with 120 to 135 mV at SAE was
   once decided the wrong way on three amplifiers, before reads took SAE six stages later
   (see the design notes, Read sense enable after isolation); both runs were made with the
   macro bench's settings, so that failure may have been the bench's. The pattern now reads without
   error at every corner, but no mismatch run of the full read path at ss_cold was made, so
   treat the cold read margin as the thinnest figure of the macro.

Simulated read figures
   The macro bench steps 0.2 to 0.5 ns through SAE and the amplifier's decision (0.5 ns
   maximum step, truncation tolerance 7, device bypass), which does not resolve the read.
   At tt and 1.5 V its run of the pattern had 60 bit errors, all on reads through read-mux
   column 2 with about 100 mV at the amplifier when SAE rose (CI run named under Results). A
   22-cycle run at 1.5 V with a 50 ps maximum step, truncation tolerance 1 and neither the
   bench's reltol nor its bypass read every word right, with 253 mV at the amplifier where
   the bench's settings gave 105 mV, and SAE 0.11 ns earlier (2026-12-27). So the access
   times and least differentials at SAE in the tables above are figures of the bench's
   settings, and were not repeated at finer steps; the 1.5 V errors are not taken as the
   circuit's.

Trim range at the cold corner
   Over 30 mismatch samples the trim range covered every untrimmed offset at ss_cold (by at
   least 7.37 mV) and at sf_cold (by at least 12.97 mV), extracted, 2026-12-27. At both,
   the worst sample kept 3.75 mV after trim through its worst column, within the 6 mV limit
   but over the 3 mV stretch figure, with thresholds from unresolved bands counted at their
   far edges.

Controller timing at the cold corner
   The routed controller meets 100 MHz at the slow (ss, 1.60 V, 100 C) and fast (ff,
   1.95 V, -40 C) library corners with the amplifier's arrival at the matching
   temperature. With the ss library at -40 C, which pairs with the cold corner, it missed
   setup by 0.13 ns for an arrival of 3.76 ns (a run outside CI, 2026-12-26), and the
   resolved decisions now reach dout at 4.09 ns there, for which the flow was not rerun.
   Keep the cold corner in mind if you close the controller's timing in your own flow.

Offset with mismatch off
   The drawn column has a systematic offset of 0.65 mV at tt, 0.47 mV at ss_cold, 0.65 mV
   at ff_hot, 0.56 mV at sf_cold and 0.65 mV at fs_hot (trim bench, nominal sample,
   extracted, 2026-12-27; the cold figures are middles of unresolved bands), which the trim
   removes like any other offset.

Trim drift
   A code found at one extreme of supply and temperature does not hold at the other. Keep
   to the recalibration window given under Trim drift.
