* kabru-bank trim bench template, filled in by benches/trim.py
.include {{HEADER}}
.include {{NETLIST}}
{{SENSE_COLUMN}}

vsupply vdd 0 {vdd}

* column selects from the sources below, write path idle
rcsel0 csel_source0 csel0 500
rcsel1 csel_source1 csel1 500
rcsel2 csel_source2 csel2 500
rcsel3 csel_source3 csel3 500
rcsel_n0 csel_n_source0 csel_n0 500
rcsel_n1 csel_n_source1 csel_n1 500
rcsel_n2 csel_n_source2 csel_n2 500
rcsel_n3 csel_n_source3 csel_n3 500
rwen 0 wen 500
rdin 0 din 500
rword word_off 0 100

* sense column under test
xcolumn rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din sae trim0 trim1 trim2 trim3
+ round_en dout vdd 0 sense_column
cdout dout 0 20f

* sixteen cells on each loaded pair, word lines off
{{CELLS}}

* bitline wire, 48 um at 0.15 fF/um
crbl0 rbl0 0 7.2f
crbl1 rbl1 0 7.2f
crbl2 rbl2 0 7.2f
crbl3 rbl3 0 7.2f
crblb0 rblb0 0 7.2f
crblb1 rblb1 0 7.2f
crblb2 rblb2 0 7.2f
crblb3 rblb3 0 7.2f
cwbl0 wbl0 0 7.2f
cwbl1 wbl1 0 7.2f
cwbl2 wbl2 0 7.2f
cwbl3 wbl3 0 7.2f
cwblb0 wblb0 0 7.2f
cwblb1 wblb1 0 7.2f
cwblb2 wblb2 0 7.2f
cwblb3 wblb3 0 7.2f

* trim and done through the kit buffers, as in the macro
xbuffer_trim0 trim_gate0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuffer_trim1 trim_gate1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuffer_trim2 trim_gate2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuffer_trim3 trim_gate3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuffer_done done_gate 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2

* input differential on every read bitline pair, precharge, sense enable, rounding
rbl0 rbl_source rbl0 1k
rblb0 rblb_source rblb0 1k
rbl1 rbl_source rbl1 1k
rblb1 rblb_source rblb1 1k
rbl2 rbl_source rbl2 1k
rblb2 rblb_source rblb2 1k
rbl3 rbl_source rbl3 1k
rblb3 rblb_source rblb3 1k
rprecharge pre_source pre_n 500
rsae sae_source sae 200
rround round_source round_en 500

{{SOURCES}}

{{STATES}}

* Hold node voltages to 0.2 mV in 1.8 V. At the default reltol of 1e-3 the decision near
* threshold wanders by several mV at the cold corners, and a bisection sees a comparator
* that is not monotonic.
.options klu reltol=1e-4
.control
set num_threads=1
save {{SAVED}}
tran {{STEP}} {{STOP}}
set filetype=binary
write {{RAW}} {{SAVED}}
.endc
.end
