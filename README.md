# kabru-bank

kabru-bank is a 256-bit SRAM macro on SKY130 (sky130A) for the header and descriptor
buffers of a network switch chip. It stores 64 words of 4 bits in a 16 by 16 array of
twelve-transistor WWL12T cells. The cells of one row are bit-interleaved (bit b of word w
sits in column 4b + w), and a column-wise write word line (WWL) selects the written word,
so a multi-cell upset hits four different words and a write never disturbs the
half-selected cells of its row. Each of the four StrongARM sense amplifiers nulls its own
offset after reset with a 4-bit sign-magnitude trim, which a SystemVerilog controller
searches before the macro accepts any access. Every access takes one cycle of a 100 MHz
clock.

Every analog block is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 devices. The
sense column (precharge, mux, write driver and trimmed sense amplifier) is drawn in Magic from
the kit's device generators, and the macro and trim benches simulate its extracted netlist
inside a macro that is otherwise schematic.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), tells you how to use the macro: its
pins, timing, operating range, calibration and recalibration rule, and its figures per
corner from the schematic, the extracted layout and the real-number model.

## Block diagram

```
              addr[5:0] din[3:0] we   clk                  rst_n
                 |        |       |    |                     |
                 v        v       v    v                     v
           +------------------------------+     +-------------------------+
           | timing: input registers,     |<----| calibration_controller  |
           | phase logic, SAE replica     |     | (SystemVerilog)         |
           +------------------------------+     +-------------------------+
             | ra[3:0]      | ca[1:0]  | pre_n wen sae    ^ trim[15:0]   | cal_done
             v              v          | round_en        | cal_mode      v
     +-------------+  +--------------+ |                  |          access_en
     | row_decoder |  |column_decoder| |                  |
     | WL, RWL     |  | WWL, csel    | |                  |
     +-------------+  +--------------+ |                  |
        | wl rwl         | wwl  | csel v                  |
        v                v      v                         |
     +----------------------------------------------+     |
     | array: 16 x 16 WWL12T cells                  |     |
     +----------------------------------------------+     |
        | wbl wblb rbl rblb, four columns per bit         |
        v                                                 |
     +----------------------------------------------+     |
     | sense_column x4, DRAWN: precharge, 4:1 mux,  |-----+ dout[3:0]
     | write driver, trimmed StrongARM, SR latch,   |
     | driver (layout/sense_column.tcl, extracted)  |
     +----------------------------------------------+
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| clk | in | 100 MHz clock, inputs captured on the rising edge |
| rst_n | in | Active-low reset of the controller, calibration starts when it rises |
| addr[5:0] | in | addr[5:2] selects the row, addr[1:0] the word in the row |
| din[3:0] | in | Write data |
| we | in | 1 writes din to addr, 0 reads addr |
| dout[3:0] | out | Read data, held until the next read |
| cal_done | out | 1 once every trim is set. Accesses before it are ignored |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 105 C |

## Results

Two runs give the figures below, both `bash .ci/run` on a clean clone, nominal sample
unless a sample count is given:

- schematic: the first cut's run of 2026-12-25, with every block as a schematic;
- extracted: the run of 2026-12-27 with the sense column whose amplifier inputs are
  isolated while SAE is high (69 minutes on 8 cores), whose extracted netlist (capacitance only) stands in the macro, trim, model and timing
  benches inside a macro that is otherwise schematic. The bit-cell rows do not involve the
  sense column and are the same in both.
- model: the real-number model in the extracted run's model bench, with parameters from
  block runs at the same corner.

The extracted run ended `SIGNOFF PASS` on both configurations: every row was met except
the 1.5 V stretch row (below), and every planted fault was caught. What stays open is listed in `signoff/pending` (see below).

| Row | Limit | Netlist | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| Pattern bit errors | 0 | schematic | 0 | 0 | 0 | 0 | 0 |
| | | extracted | 0 | 0 | 0 | 0 | 0 |
| Cells changed before calibration is done | 0 | schematic | 0 | 0 | 0 | 0 | 0 |
| | | extracted | 0 | 0 | 0 | 0 | 0 |
| Read access time (ns) | at most 6 | schematic | 2.18 | 3.34 | 1.72 | 2.75 | 1.98 |
| | | extracted | 2.77 | 4.17 | 2.10 | 3.51 | 2.40 |
| | | model | 2.55 | 3.82 | 2.02 | 3.32 | 2.32 |
| Model against transistors (%) | at most 15 | model | 7.7 | 4.0 | 2.6 | 8.2 | 0.1 |
| Amplifier input at SAE, least (mV) | none | schematic | 584 | 428 | 761 | 402 | 668 |
| | | extracted | 151 | 101 | 232 | 101 | 171 |
| Supply current, alternating reads and writes (mA) | at most 0.5 at tt | schematic | 0.216 | 0.188 | 0.279 | 0.185 | 0.267 |
| | | extracted | 0.327 | 0.280 | 0.412 | 0.276 | 0.396 |
| Trim step, largest (mV) | at most 6 | schematic | 3.91 | 2.19 | 5.28 | 2.88 | 4.87 |
| | | extracted | 4.03 | 5.16 (bound) | 5.31 | 5.39 (bound) | 4.71 |
| Read static noise margin (mV) | at least 180 | schematic | 655 | 621 | 631 | 516 | 746 |
| Write margin (mV) | at least 500 | schematic | 844 | 658 | 1029 | 791 | 889 |
| Half-select disturb (mV) | at most 300 | schematic | 37.6 | 25.9 | 44.4 | 25.6 | 59.1 |
| Precharge off before the word line (ps) | at least 0 | extracted | 330 | 517 | 236 | 405 | 303 |
| SAE after RWL (ps) | at least 0 | extracted | 620 | 935 | 492 | 832 | 549 |
| Word line off before precharge (ps) | at least 0 | extracted | 196 | 297 | 146 | 256 | 170 |

Over 30 mismatch samples at tt, extracted, the offset before trim was at most 9.08 mV, the
offset after trim at most 1.83 mV through the worst of the four read-mux columns (limit
6 mV, stretch 3 mV) and the trim range exceeded the untrimmed offset by at least 19.02 mV
(schematic: 15.5 mV, 1.98 mV through column 0 and 12.9 mV). At 1.5 V and tt (stretch row)
the macro bench read the pattern with 60 bit errors, every one through read-mux column 2;
a 22-cycle run at 1.5 V with a 50 ps maximum step, truncation tolerance 1 and neither the
bench's reltol nor its bypass read every word right, so the errors are the bench's time
step, which does not resolve the read (design notes, Reads at 1.5 V through column 2). The
access times and least differentials at SAE in the table come from that bench. The bit cell's mismatch rows (30 samples each at its
binding corner) were met, with the figures in the design notes (Crossings and bit-cell
mismatch). The controller's bench had no failure and its reset test no unknown output, and
the routed controller had no route violation, a worst setup slack of 0.143 ns and a worst
hold slack of 0.143 ns. Every planted fault was caught: the pull-up sized like the write
path by the write margin (263 mV at fs_hot), the 2-weight trim unit by the trim step at
every corner (7.65 mV at tt, 7.26 mV at ss_cold, 10.15 mV at ff_hot, 8.31 mV at sf_cold and
9.27 mV at fs_hot), the controller's wrong-decision fault by the
logic bench (56 failures) and the input-pair dummy on sa_in by LVS.

The sense column is a placed cell of 16.0 um by 59.2 um (947 um2, against 3,171 um2 for
its first drawing), with its extracted wiring at 21 fF on each integrating node and 17 fF on
each output node (38 fF and 37 fF in the first drawing). While SAE is high, a pfet on each
amplifier input cuts it from the read mux and a 60 fF gate capacitor holds it, so the trim
found through one column holds through all four: measured through every column, the offset
after trim over 30 mismatch samples was at most 3.75 mV at ss_cold and at sf_cold,
2.15 mV at ff_hot and 2.42 mV at fs_hot, and the range covered the untrimmed offset on every sample
(by at least 7.37 mV at ss_cold). Calibrated through each column in turn, or through a
changing one, five samples at tt found the same codes. The column's offset with mismatch
off is 0.47 to 0.65 mV at the five corners. These figures are from development runs of
2026-12-27 on the extracted column, named in the design notes (Offset through the other
read-mux columns), which also give the attempts.

The amplifier's input-referred noise is an estimate, because ngspice has no periodic noise
analysis: 438 uV rms at tt and 364 uV at ss_cold, referred to its held inputs (`make noise`,
extracted column, 2026-12-27). `make trim-noise`, which adds that noise to the calibration
cycles, was last run on the column before its inputs were isolated, with the estimate of
then (678 uV): 6 of the 30 samples at tt found another code and the worst offset after trim
rose from 1.95 mV to 2.68 mV.

Not yet met, each in `signoff/pending` with its figures: the trim code holding only near
the supply and temperature at which it was found (the datasheet gives the recalibration
window); one of the four calibration decisions at ss_cold and -40 C, which stays unresolved
in the macro because SAE stays high only 3 ns; the controller's setup at the ss Liberty
corner at -40 C, which no row holds; the offset at ss_cold, known only as a band; the
plan's wiring targets for the compact column; the trim step at ss_cold and sf_cold, still a
bound from unresolved bands; a reversed trim bit order caught by the trim
step but not by the offset after trim; the macro bench's time step, which does not resolve
the read (at 1.5 V its errors are the bench's, see below); and the CPU budget of a 2-core
CI machine.

![The sense column, 16.0 um by 59.2 um, turned a quarter turn](doc/figures/sense_column_layout.png)

The plots below are from the extracted run, written by `make plots` from its results.

![Read access time over corners](doc/figures/access_corners.png)

![Read and write cycles at tt](doc/figures/read_cycle_tt.png)

![Read butterfly of the bit cell at tt](doc/figures/butterfly_tt.png)

![Write margin trials at every corner](doc/figures/write_margin.png)

![Trim thresholds against code at tt](doc/figures/trim_tt.png)

## Using it

You need ngspice 45, Icarus Verilog, Magic, Netgen and KLayout, Python 3 with NumPy, pytest and matplotlib, the
sky130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which runs the
benches at every corner and holds each figure to the specification's limits. Only a verdict
whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, the list of rows not yet met and parts not yet
built.

Two commands do everything on a fresh machine:

```
make macro-tt     # installs the Python packages, builds the controller, runs the macro bench at tt
bash .ci/run      # installs the packages, then runs make check: generated files, pytest, signoff run
```

`make check` regenerates the typed-out netlists and decks and fails if they differ from the
committed ones, runs the pytest suite and then `signoff run` on each configuration in
`signoff/`. While designing, run one bench at one corner with
`make bench BENCH=trim CORNER=ss_cold`. The timing check of the decoders and phase logic
(`make bench BENCH=timing_check`) holds three rows of the project's own at every corner:
precharge released before the word line rises, SAE after RWL, and the word lines off
before precharge starts.

Other targets run outside CI and record their results in `build/`:

| Target | Runs |
|---|---|
| `make macro-short` | a 10-cycle macro run at tt, timed |
| `make dr5` | the trim bench at tt with the trim bits reversed and with the sign reversed, on copies |
| `make trim-drift` | trim codes calibrated at one supply and temperature extreme, measured at the other |
| `make trim-drift-window` | a trim code calibrated at DRIFT_AT (default 1.8 V, 27 C), measured at 13 supply and temperature points over five samples, for the datasheet's drift window |
| `make trim-mismatch` | the trim bench over 30 mismatch samples at ss_cold, sf_cold, ff_hot and fs_hot, on the extracted column (`TRIM_VIEW=--schematic` for the schematic one) |
| `make trim-calibration-address` | the trim bench at tt over five samples with the calibration address on each read-mux column in turn and changing every cycle, with each sample's code and offset after trim |
| `make dr5-mismatch` | both trim wiring patches over the 30 samples at tt, on the schematic |
| `make crossings` | every block's shortest bench and the macro at the three supply and temperature crossings |
| `make kickback` | kickback and floating-input offset of the extracted sense column at tt and ss_cold |
| `make noise` | an estimate of the extracted amplifier's input-referred noise at tt and ss_cold, from a .noise analysis integrated over 1/(2 t_int) |
| `make trim-noise` | the trim bench over the 30 samples at tt without and with the estimated noise in the calibration cycles (`NOISE_UV`, rms at the amplifier input), with the codes that changed |
| `make layout-picture` | doc/figures/sense_column_layout.png from the drawn column's GDS |
| `make plots` | the datasheet's plots in doc/figures, from the last full signoff run in build/ |
| `make model-tt` | the model bench at tt, then on a copy with the trim-unit fault, with the trim step of both |
| `make flow` | the controller through the stock OpenROAD flow, with route violations and slack at the slow and fast Liberty corners |
| `bash flow/arrival.sh [TEMP]` | a 12-cycle macro run at ss and 1.62 V (default -40 C) that gives the amplifier output's arrival for the flow's constraints |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, SPICE. array.spice (a half array of 8 rows, placed twice by the core) is typed out by scripts/array.py |
| layout/ | sense_column.tcl, the Magic script that draws the sense column; `make layout` writes build/layout/sense_column.gds |
| rtl/ | calibration_controller.sv |
| model/ | the real-number SystemVerilog model of the macro and of its sense amplifier |
| flow/ | the controller's OpenROAD flow configuration, constraints and the arrival measurement |
| benches/ | ngspice decks and their Python measurement scripts; macro.sp is typed out by scripts/macro_bench.py |
| signoff/ | the configurations (kabru_bank.toml for the macro, sense_column.toml for the drawn column's DRC, LVS and extraction), the locked limits and the pending list |
| tests/ | pytest tests of the measurement scripts and the controller, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design_review.rst (findings and the runs that cover them), design_notes.rst (failures met and their fixes, and the runs outside CI), figures/ |
