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
wide (four bit-cell pitches) and 54.8 um tall, or 876 um2. Every figure marked "extracted"
below comes from its extracted netlist, capacitance only, inside a macro that is otherwise
schematic.

.. image:: figures/sense_column_layout.png
   :alt: The sense column, 16.0 um by 54.8 um, turned a quarter turn with the array edge on the left

The bit cell, the decoders and the timing block are not drawn, so the macro's footprint is
an estimate: the array on its planned 4 um by 3 um cell pitch takes 64 um by 48 um
(3,072 um2), the four sense columns beside each other 64 um by 54.8 um (3,507 um2), and the
routed controller a die of 3,882 um2, floorplanned at 30% utilisation (1,465 um2 of cells
after timing repair, 43% of the core, stock OpenROAD flow on sky130hd in the CI run named
under Results). That is about 10,460 um2, or 0.0105 mm2, before the decoders and the timing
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
105 C). At 1.5 V and tt the pattern still reads back without error, outside the
guaranteed range.

Operation
---------

Every access takes one clock cycle. The rising edge captures addr, din and we. In a read,
the row's read word line (RWL) rises, every column of the row discharges one of its read
bitlines, the 4:1 mux passes the addressed word's four columns to the amplifiers, and SAE
fires from a replica of the decode path. dout changes within the read access time and is
held by an SR latch until the next read. In a write, WL rises on the row and WWL on the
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
   and the array keeps its contents. dout follows the amplifiers' calibration decisions
   until cal_done rises and holds no read data before the first read.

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
     - 345
     - 501
     - 274
     - 432
     - 326
   * - Clock to WL, write
     - 1,274
     - 1,875
     - 1,014
     - 1,635
     - 1,164
   * - Clock to RWL, read
     - 1,214
     - 1,791
     - 965
     - 1,560
     - 1,109
   * - Clock to SAE, read
     - 1,623
     - 2,402
     - 1,290
     - 2,098
     - 1,478
   * - Clock to SAE, calibration
     - 1,270
     - 1,864
     - 1,011
     - 1,635
     - 1,159
   * - RWL to 100 mV on the read bitline
     - 75
     - 125
     - 51
     - 81
     - 78
   * - SAE after RWL (hazard row)
     - 407
     - 609
     - 324
     - 535
     - 368
   * - Precharge released before the word line rises (hazard row)
     - 330
     - 517
     - 236
     - 405
     - 303
   * - Word line off before precharge starts (hazard row)
     - 176
     - 272
     - 128
     - 226
     - 154

The figures are from the timing bench at each corner in the CI run of 2026-12-26 named
under Results (``bash .ci/run`` on a clean clone, compact sense column). Thresholds are at 50% of the supply except the hazard rows,
which take pre_n at 90% and the word line at 10%. The benches present addr, din and we
2.5 ns ahead of the rising edge and hold them to the next one. The input registers' setup
and hold were not characterised beyond that, so keep to that window.

Results
-------

Each row gives the figure from three sources: the first cut with every block as a
schematic (bash .ci/run on a clean clone, 2026-12-25), the macro with the compact sense
column extracted (bash .ci/run on a clean clone, 2026-12-26, 69 minutes on 8 cores), and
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
     - 2.75
     - 3.90
     - 2.14
     - 3.39
     - 2.34
   * - 
     - model
     - 2.34
     - 3.49
     - 1.86
     - 3.02
     - 2.14
   * - Model against transistors (%, at most 15)
     - model
     - 7.8
     - 7.8
     - 12.6
     - 9.5
     - 7.2
   * - Amplifier input at SAE, least (mV)
     - schematic
     - 584
     - 428
     - 761
     - 402
     - 668
   * - 
     - extracted
     - 455
     - 346
     - 570
     - 331
     - 541
   * - Supply current, reads and writes alternating (mA, at most 0.5 at tt)
     - schematic
     - 0.216
     - 0.188
     - 0.279
     - 0.185
     - 0.267
   * - 
     - extracted
     - 0.284
     - 0.246
     - 0.361
     - 0.246
     - 0.345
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

The model's access time is shorter than the transistors' at every corner, by 7 to 13%,
mostly because SAE fires 0.11 to 0.27 ns later in the macro than in the timing block from
which the model takes it (the model bench's macro read runs in the same CI run). Over 30 mismatch samples each at their own corners (sf_cold,
ss_cold and fs_hot), the bit cell's least read SNM was 428 mV, its least write margin
589 mV and its largest disturb 72 mV, on the schematic. At 1.5 V and tt the pattern read
back without error in both runs.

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
     - 3.92
     - 4.71 (bound)
     - 5.46
     - 4.61 (bound)
     - 4.95

Over 30 fixed-seed mismatch samples at tt on the extracted column, the offset before trim
was at most 9.43 mV and after trim at most 1.95 mV, against a limit of 6 mV, and the trim
range exceeded the untrimmed offset by at least 18.3 mV (CI run named under Results). The
same 30 samples at the four extreme corners were run with ``signoff sim
signoff/kabru_bank.toml trim --corner CORNER --samples 30`` on the extracted column
(2026-12-26), and the range covered every sample at each of them:

.. list-table:: Trim over 30 mismatch samples, extracted (mV)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss_cold
     - sf_cold
     - ff_hot
     - fs_hot
   * - Offset before trim, worst
     - 8.91
     - 8.82
     - 9.90
     - 10.14
   * - Offset after trim, worst (limit 6)
     - 3.75
     - 2.34
     - 2.94
     - 2.62
   * - Range less untrimmed offset, least
     - 5.16
     - 8.36
     - 29.0
     - 25.24
   * - Samples not covered
     - 0
     - 0
     - 0
     - 0

At ff_hot every sample's step was bisected as well (TRIM_SAMPLE_STEPS=1), and the largest
was 5.66 mV. On the schematic, before the column was drawn, the same corners left at most
2.80 mV after trim (``make trim-mismatch``, 2026-12-25).

The amplifier's input-referred noise is an estimate from a .noise analysis, integrated over
the integration window's noise bandwidth, because ngspice has no periodic noise analysis:
678 uV rms at tt and 595 uV at ss_cold (``make noise``, extracted, 2026-12-26). With that
noise in the calibration cycles, the code found at tt changed on 6 of the 30 samples and the
worst offset after trim rose from 1.95 mV to 2.68 mV (``make trim-noise``).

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
schematic sense column with the compact column's devices (8 um by 0.5 um input pair, 2 um
read mux), seeds 11 to 15, 2026-12-26. Figures over the 6 mV limit are marked with an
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

Its parameter defaults are tt figures of the first drawing of the sense column, so take
the parameters of the corner you simulate from the table below. Set the offsets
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
     - 0.281
     - 0.421
     - 0.219
     - 0.361
     - 0.261
   * - DECODE_WORDLINE_NS
     - 0.934
     - 1.369
     - 0.745
     - 1.199
     - 0.848
   * - SENSE_ENABLE_NS
     - 1.623
     - 2.402
     - 1.290
     - 2.097
     - 1.478
   * - CALIBRATION_SENSE_ENABLE_NS
     - 1.270
     - 1.863
     - 1.009
     - 1.635
     - 1.159
   * - READ_CURRENT_UA
     - 147
     - 100
     - 198
     - 174
     - 129
   * - BITLINE_CAPACITANCE_FF
     - 42.5
     - 42.5
     - 42.4
     - 41.2
     - 43.2
   * - SWING_LIMIT_MV
     - 933
     - 606
     - 1,271
     - 594
     - 1,268
   * - RESOLVE_NS
     - 0.303
     - 0.402
     - 0.254
     - 0.324
     - 0.313
   * - TAU_NS
     - 0.0391
     - 0.0541
     - 0.0271
     - 0.0446
     - 0.0306
   * - LATCH_OUTPUT_NS
     - 0.504
     - 0.782
     - 0.382
     - 0.679
     - 0.423
   * - BIT0_MV
     - 3.90
     - 2.42
     - 5.41
     - 2.90
     - 4.87
   * - BIT1_MV
     - 7.61
     - 4.77
     - 10.54
     - 5.39
     - 9.61
   * - BIT2_MV
     - 15.03
     - 9.06
     - 20.99
     - 10.49
     - 19.13
   * - ROUND_MV
     - 1.94
     - 1.25
     - 2.63
     - 1.48
     - 2.33
   * - trim_step_mv (printed)
     - 3.90
     - 2.42
     - 5.41
     - 2.90
     - 4.87

Note that the trim weights at ss_cold and sf_cold are known only to 1 to 2 mV, because
decisions within about 1 mV of a threshold do not resolve there while SAE is high (the
bench counted 40 and 47 such decisions). The access time does not depend on them.

Known limitations
-----------------

Calibration at the cold corner
   On the extracted column at ss, 1.62 V and -40 C, the amplifier leaves small inputs
   unresolved while SAE is high, and the SR latch then keeps the previous decision. In the
   trim bench, inputs within about 1 to 2 mV of the threshold stayed unresolved 2.95 ns
   after SAE. Reads are not affected, since the amplifier sees at least 346 mV when SAE fires
   (macro bench at ss_cold in the CI run named under Results). In a 12-cycle macro run at ss_cold (flow/arrival.sh -40, 2026-12-26, nominal
   sample) two of the four decisions of every amplifier resolved 2.66 and 2.72 ns after the
   clock edge and reached dout 3.76 ns after it. The sign decision, made at code 0 on the
   column's own offset of about 0.5 mV, and the last decision did not resolve by the falling
   edge. An unresolved decision happens only for inputs that small, so it is expected to
   cost no more than about 2 mV of residue, which was not measured. For the smallest
   residue, calibrate near 1.8 V and 27 C. A code found there held within 5.04 mV at 1.62 V
   and -40 C on the schematic (see Trim drift).

Trim range at the cold corner
   Over 30 mismatch samples the trim range covered every untrimmed offset at ss_cold (by at
   least 5.16 mV) and at sf_cold (by at least 8.36 mV), extracted, 2026-12-26. At ss_cold
   one sample kept 3.75 mV after trim, within the 6 mV limit but over the 3 mV stretch
   figure, with thresholds from unresolved bands counted at their far edges.

Controller timing at the cold corner
   The routed controller meets 100 MHz at the slow (ss, 1.60 V, 100 C) and fast (ff,
   1.95 V, -40 C) library corners with the amplifier's arrival at the matching
   temperature. With the ss library at -40 C, which pairs with the cold corner, and the
   3.76 ns at which the resolved decisions reach dout there, it misses setup by 0.13 ns (a
   run outside CI, 2026-12-26). Keep the cold corner in mind if you close the controller's
   timing in your own flow.

Offset with mismatch off
   The drawn column has a systematic offset of 0.65 mV at tt, 0.47 mV at ss_cold, 0.76 mV
   at ff_hot, 0.70 mV at sf_cold and 0.65 mV at fs_hot (trim bench, nominal sample,
   extracted, 2026-12-26; the cold figures are middles of unresolved bands), which the trim
   removes like any other offset.

Trim drift
   A code found at one extreme of supply and temperature does not hold at the other. Keep
   to the recalibration window given under Trim drift.
