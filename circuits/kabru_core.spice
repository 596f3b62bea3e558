* kabru-bank core

.subckt kabru_core clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we
+ dout0 dout1 dout2 dout3 access_en cal_mode
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ vdd vss

* registers, phase logic and sense enable
xtiming clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we access_en cal_mode
+ ra0 ra1 ra2 ra3 ca0 ca1 din_q0 din_q1 din_q2 din_q3 pre_n wl_en rwl_en wen sae round_en vdd vss timing

* row decoder
xrow ra0 ra1 ra2 ra3 wl_en rwl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss row_decoder

* column decoder
xcolumn ca0 ca1 wl_en wwl0 wwl1 wwl2 wwl3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3
+ vdd vss column_decoder

* cell array, rows 0 to 7 and rows 8 to 15
xarray0 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ wwl0 wwl1 wwl2 wwl3 vdd vss array_half
xarray1 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 vdd vss array_half

* sense columns, one per data bit
xsense0 rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q0 sae
+ trim0 trim1 trim2 trim3 round_en dout0 vdd vss sense_column
xsense1 rbl4 rbl5 rbl6 rbl7 rblb4 rblb5 rblb6 rblb7 wbl4 wbl5 wbl6 wbl7 wblb4 wblb5 wblb6 wblb7
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q1 sae
+ trim4 trim5 trim6 trim7 round_en dout1 vdd vss sense_column
xsense2 rbl8 rbl9 rbl10 rbl11 rblb8 rblb9 rblb10 rblb11 wbl8 wbl9 wbl10 wbl11 wblb8 wblb9 wblb10 wblb11
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q2 sae
+ trim8 trim9 trim10 trim11 round_en dout2 vdd vss sense_column
xsense3 rbl12 rbl13 rbl14 rbl15 rblb12 rblb13 rblb14 rblb15 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13 wblb14 wblb15
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q3 sae
+ trim12 trim13 trim14 trim15 round_en dout3 vdd vss sense_column

* Periphery wires from the timing block and column decoder to the first sense column, about
* 15 um at 0.15 fF/um. The run across the four columns is in the drawn column's own extraction.
cw_pre_n pre_n vss 2.2f
cw_sae sae vss 2.2f
cw_wen wen vss 2.2f
cw_round_en round_en vss 2.2f
cw_csel0 csel0 vss 2.2f
cw_csel1 csel1 vss 2.2f
cw_csel2 csel2 vss 2.2f
cw_csel3 csel3 vss 2.2f
cw_csel_n0 csel_n0 vss 2.2f
cw_csel_n1 csel_n1 vss 2.2f
cw_csel_n2 csel_n2 vss 2.2f
cw_csel_n3 csel_n3 vss 2.2f
.ends
