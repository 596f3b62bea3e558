* Timing and decoder check, typed out by scripts/timing_check.py

.control
set num_threads=1
.endc

.include $ROOT/circuits/logic_gates.spice
.include $ROOT/circuits/timing.spice
.include $ROOT/circuits/row_decoder.spice
.include $ROOT/circuits/column_decoder.spice
.include $ROOT/circuits/sense_column.spice

vsupply vdd 0 {vdd}

* clock, rising edges at 5 ns and every 10 ns after
vclk clk_source 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
rclk clk_source clk 50

* inputs change 2.5 ns before each rising edge
* cycles: calibration row 12, write before access_en row 3, write row 5, read row 3, read row 5, read row 3, register toggle row 12
vaddr0 addr0_source 0 pwl(0 {vdd*1} 12.5n {vdd*1} 12.6n {vdd*0} 62.5n {vdd*0} 62.6n {vdd*1})
raddr0 addr0_source addr0 500
vaddr1 addr1_source 0 pwl(0 {vdd*1} 12.5n {vdd*1} 12.6n {vdd*0} 62.5n {vdd*0} 62.6n {vdd*1})
raddr1 addr1_source addr1 500
vaddr2 addr2_source 0 pwl(0 {vdd*0} 12.5n {vdd*0} 12.6n {vdd*1} 62.5n {vdd*1} 62.6n {vdd*0})
raddr2 addr2_source addr2 500
vaddr3 addr3_source 0 pwl(0 {vdd*0} 12.5n {vdd*0} 12.6n {vdd*1} 22.5n {vdd*1} 22.6n {vdd*0} 32.5n {vdd*0} 32.6n {vdd*1} 42.5n {vdd*1} 42.6n {vdd*0} 52.5n {vdd*0} 52.6n {vdd*1} 62.5n {vdd*1} 62.6n {vdd*0})
raddr3 addr3_source addr3 500
vaddr4 addr4_source 0 pwl(0 {vdd*1} 12.5n {vdd*1} 12.6n {vdd*0} 22.5n {vdd*0} 22.6n {vdd*1} 32.5n {vdd*1} 32.6n {vdd*0} 42.5n {vdd*0} 42.6n {vdd*1} 52.5n {vdd*1} 52.6n {vdd*0} 62.5n {vdd*0} 62.6n {vdd*1})
raddr4 addr4_source addr4 500
vaddr5 addr5_source 0 pwl(0 {vdd*1} 12.5n {vdd*1} 12.6n {vdd*0} 62.5n {vdd*0} 62.6n {vdd*1})
raddr5 addr5_source addr5 500
vdin0 din0_source 0 pwl(0 {vdd*0} 12.5n {vdd*0} 12.6n {vdd*1} 32.5n {vdd*1} 32.6n {vdd*0} 52.5n {vdd*0} 52.6n {vdd*1} 62.5n {vdd*1} 62.6n {vdd*0})
rdin0 din0_source din0 500
vdin1 din1_source 0 pwl(0 {vdd*1} 22.5n {vdd*1} 22.6n {vdd*0} 32.5n {vdd*0} 32.6n {vdd*1} 42.5n {vdd*1} 42.6n {vdd*0} 52.5n {vdd*0} 52.6n {vdd*1} 62.5n {vdd*1} 62.6n {vdd*0})
rdin1 din1_source din1 500
vdin2 din2_source 0 pwl(0 {vdd*0} 12.5n {vdd*0} 12.6n {vdd*1} 32.5n {vdd*1} 32.6n {vdd*0} 42.5n {vdd*0} 42.6n {vdd*1} 52.5n {vdd*1} 52.6n {vdd*0} 62.5n {vdd*0} 62.6n {vdd*1})
rdin2 din2_source din2 500
vdin3 din3_source 0 pwl(0 {vdd*1} 22.5n {vdd*1} 22.6n {vdd*0} 42.5n {vdd*0} 42.6n {vdd*1} 62.5n {vdd*1} 62.6n {vdd*0})
rdin3 din3_source din3 500
vwe we_source 0 pwl(0 {vdd*0} 12.5n {vdd*0} 12.6n {vdd*1} 32.5n {vdd*1} 32.6n {vdd*0} 62.5n {vdd*0} 62.6n {vdd*1})
rwe we_source we 500
vaccess_en access_en_source 0 pwl(0 {vdd*0} 22.5n {vdd*0} 22.6n {vdd*1} 62.5n {vdd*1} 62.6n {vdd*0})
raccess_en access_en_source access_en 500
vcal_mode cal_mode_source 0 pwl(0 {vdd*1} 12.5n {vdd*1} 12.6n {vdd*0} 62.5n {vdd*0} 62.6n {vdd*1})
rcal_mode cal_mode_source cal_mode 500

* blocks under test
xtiming clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we access_en cal_mode
+ ra0 ra1 ra2 ra3 ca0 ca1 din_q0 din_q1 din_q2 din_q3 pre_n wl_en rwl_en wen sae round_en vdd 0 timing
xrow ra0 ra1 ra2 ra3 wl_en rwl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 row_decoder
xcolumn ca0 ca1 wl_en wwl0 wwl1 wwl2 wwl3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 vdd 0 column_decoder

* WWL loads, 64 cells of two 0.6 um gates and 192 um of wire, column 0's cells real
xwwload0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 w=57.6 l=0.15 ad=16.7 as=16.7 pd=115.8 ps=115.8
cwwl0 wwl0 0 28.8f
xwwload1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 w=76.8 l=0.15 ad=22.3 as=22.3 pd=154.2 ps=154.2
cwwl1 wwl1 0 28.8f
xwwload2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 w=76.8 l=0.15 ad=22.3 as=22.3 pd=154.2 ps=154.2
cwwl2 wwl2 0 28.8f
xwwload3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 w=76.8 l=0.15 ad=22.3 as=22.3 pd=154.2 ps=154.2
cwwl3 wwl3 0 28.8f

* one real column of 16 cells on bitline pair 0, all storing 0
xcell0 wbl0 wblb0 rbl0 rblb0 wl0 wwl0 rwl0 vdd 0 bitcell
xcell1 wbl0 wblb0 rbl0 rblb0 wl1 wwl0 rwl1 vdd 0 bitcell
xcell2 wbl0 wblb0 rbl0 rblb0 wl2 wwl0 rwl2 vdd 0 bitcell
xcell3 wbl0 wblb0 rbl0 rblb0 wl3 wwl0 rwl3 vdd 0 bitcell
xcell4 wbl0 wblb0 rbl0 rblb0 wl4 wwl0 rwl4 vdd 0 bitcell
xcell5 wbl0 wblb0 rbl0 rblb0 wl5 wwl0 rwl5 vdd 0 bitcell
xcell6 wbl0 wblb0 rbl0 rblb0 wl6 wwl0 rwl6 vdd 0 bitcell
xcell7 wbl0 wblb0 rbl0 rblb0 wl7 wwl0 rwl7 vdd 0 bitcell
xcell8 wbl0 wblb0 rbl0 rblb0 wl8 wwl0 rwl8 vdd 0 bitcell
xcell9 wbl0 wblb0 rbl0 rblb0 wl9 wwl0 rwl9 vdd 0 bitcell
xcell10 wbl0 wblb0 rbl0 rblb0 wl10 wwl0 rwl10 vdd 0 bitcell
xcell11 wbl0 wblb0 rbl0 rblb0 wl11 wwl0 rwl11 vdd 0 bitcell
xcell12 wbl0 wblb0 rbl0 rblb0 wl12 wwl0 rwl12 vdd 0 bitcell
xcell13 wbl0 wblb0 rbl0 rblb0 wl13 wwl0 rwl13 vdd 0 bitcell
xcell14 wbl0 wblb0 rbl0 rblb0 wl14 wwl0 rwl14 vdd 0 bitcell
xcell15 wbl0 wblb0 rbl0 rblb0 wl15 wwl0 rwl15 vdd 0 bitcell
.ic v(xcell0.q)=0 v(xcell1.q)=0 v(xcell2.q)=0 v(xcell3.q)=0 v(xcell4.q)=0 v(xcell5.q)=0 v(xcell6.q)=0 v(xcell7.q)=0 v(xcell8.q)=0 v(xcell9.q)=0 v(xcell10.q)=0 v(xcell11.q)=0 v(xcell12.q)=0 v(xcell13.q)=0 v(xcell14.q)=0 v(xcell15.q)=0
cwbl0 wbl0 0 7.2f
cwblb0 wblb0 0 7.2f
crbl0 rbl0 0 7.2f
crblb0 rblb0 0 7.2f

* the other 15 cells of each row, WL on two 0.6 um gates and RWL on two 0.5 um gates a cell, 64 um of wire
xwlload0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl0 wl0 0 9.6f
xrwlload0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl0 rwl0 0 9.6f
xwlload1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl1 wl1 0 9.6f
xrwlload1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl1 rwl1 0 9.6f
xwlload2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl2 wl2 0 9.6f
xrwlload2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl2 rwl2 0 9.6f
xwlload3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl3 wl3 0 9.6f
xrwlload3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl3 rwl3 0 9.6f
xwlload4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl4 wl4 0 9.6f
xrwlload4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl4 rwl4 0 9.6f
xwlload5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl5 wl5 0 9.6f
xrwlload5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl5 rwl5 0 9.6f
xwlload6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl6 wl6 0 9.6f
xrwlload6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl6 rwl6 0 9.6f
xwlload7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl7 wl7 0 9.6f
xrwlload7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl7 rwl7 0 9.6f
xwlload8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl8 wl8 0 9.6f
xrwlload8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl8 rwl8 0 9.6f
xwlload9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl9 wl9 0 9.6f
xrwlload9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl9 rwl9 0 9.6f
xwlload10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl10 wl10 0 9.6f
xrwlload10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl10 rwl10 0 9.6f
xwlload11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl11 wl11 0 9.6f
xrwlload11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl11 rwl11 0 9.6f
xwlload12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl12 wl12 0 9.6f
xrwlload12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl12 rwl12 0 9.6f
xwlload13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl13 wl13 0 9.6f
xrwlload13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl13 rwl13 0 9.6f
xwlload14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl14 wl14 0 9.6f
xrwlload14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl14 rwl14 0 9.6f
xwlload15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cwl15 wl15 0 9.6f
xrwlload15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
crwl15 rwl15 0 9.6f

* bitlines without cells, 16 cells' junctions and 48 um of wire
cwbl1 wbl1 0 12f
cwblb1 wblb1 0 12f
crbl1 rbl1 0 12f
crblb1 rblb1 0 12f
cwbl2 wbl2 0 12f
cwblb2 wblb2 0 12f
crbl2 rbl2 0 12f
crblb2 rblb2 0 12f
cwbl3 wbl3 0 12f
cwblb3 wblb3 0 12f
crbl3 rbl3 0 12f
crblb3 rblb3 0 12f
cwbl4 wbl4 0 12f
cwblb4 wblb4 0 12f
crbl4 rbl4 0 12f
crblb4 rblb4 0 12f
cwbl5 wbl5 0 12f
cwblb5 wblb5 0 12f
crbl5 rbl5 0 12f
crblb5 rblb5 0 12f
cwbl6 wbl6 0 12f
cwblb6 wblb6 0 12f
crbl6 rbl6 0 12f
crblb6 rblb6 0 12f
cwbl7 wbl7 0 12f
cwblb7 wblb7 0 12f
crbl7 rbl7 0 12f
crblb7 rblb7 0 12f
cwbl8 wbl8 0 12f
cwblb8 wblb8 0 12f
crbl8 rbl8 0 12f
crblb8 rblb8 0 12f
cwbl9 wbl9 0 12f
cwblb9 wblb9 0 12f
crbl9 rbl9 0 12f
crblb9 rblb9 0 12f
cwbl10 wbl10 0 12f
cwblb10 wblb10 0 12f
crbl10 rbl10 0 12f
crblb10 rblb10 0 12f
cwbl11 wbl11 0 12f
cwblb11 wblb11 0 12f
crbl11 rbl11 0 12f
crblb11 rblb11 0 12f
cwbl12 wbl12 0 12f
cwblb12 wblb12 0 12f
crbl12 rbl12 0 12f
crblb12 rblb12 0 12f
cwbl13 wbl13 0 12f
cwblb13 wblb13 0 12f
crbl13 rbl13 0 12f
crblb13 rblb13 0 12f
cwbl14 wbl14 0 12f
cwblb14 wblb14 0 12f
crbl14 rbl14 0 12f
crblb14 rblb14 0 12f
cwbl15 wbl15 0 12f
cwblb15 wblb15 0 12f
crbl15 rbl15 0 12f
crblb15 rblb15 0 12f

* sense columns, trims at code zero
rtrim trim 0 1k
xsc0 rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q0 sae
+ trim trim trim trim round_en dout0 vdd 0 sense_column
cdout0 dout0 0 20f
xsc1 rbl4 rbl5 rbl6 rbl7 rblb4 rblb5 rblb6 rblb7 wbl4 wbl5 wbl6 wbl7 wblb4 wblb5 wblb6 wblb7
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q1 sae
+ trim trim trim trim round_en dout1 vdd 0 sense_column
cdout1 dout1 0 20f
xsc2 rbl8 rbl9 rbl10 rbl11 rblb8 rblb9 rblb10 rblb11 wbl8 wbl9 wbl10 wbl11 wblb8 wblb9 wblb10 wblb11
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q2 sae
+ trim trim trim trim round_en dout2 vdd 0 sense_column
cdout2 dout2 0 20f
xsc3 rbl12 rbl13 rbl14 rbl15 rblb12 rblb13 rblb14 rblb15 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13 wblb14 wblb15
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din_q3 sae
+ trim trim trim trim round_en dout3 vdd 0 sense_column
cdout3 dout3 0 20f

* periphery wires across four 16 um sense columns
cw_pre_n pre_n 0 10f
cw_sae sae 0 10f
cw_wen wen 0 10f
cw_round_en round_en 0 10f
cw_csel0 csel0 0 10f
cw_csel1 csel1 0 10f
cw_csel2 csel2 0 10f
cw_csel3 csel3 0 10f
cw_csel_n0 csel_n0 0 10f
cw_csel_n1 csel_n1 0 10f
cw_csel_n2 csel_n2 0 10f
cw_csel_n3 csel_n3 0 10f

.save v(clk) v(rwl3) v(rwl5) v(sae) v(wl5) v(rbl0) v(rblb0) v(pre_n) v(ca0) v(ca1) v(ra0) v(ra1) v(ra2) v(ra3) v(din_q0) v(din_q1) v(din_q2) v(din_q3) v(xtiming.we_q) v(round_en) v(xtiming.cal_q)
.options klu
.tran 10p 68n

* delays from the clock edge
.meas tran clk_rwl_3_start when v(clk)={vdd/2} rise=1 from=34n to=45n
.meas tran clk_rwl_3_end when v(rwl3)={vdd/2} rise=1 from=34n to=45n
.meas tran clk_rwl_3 param='clk_rwl_3_end-clk_rwl_3_start'
.meas tran clk_rwl_4_start when v(clk)={vdd/2} rise=1 from=44n to=55n
.meas tran clk_rwl_4_end when v(rwl5)={vdd/2} rise=1 from=44n to=55n
.meas tran clk_rwl_4 param='clk_rwl_4_end-clk_rwl_4_start'
.meas tran clk_rwl_5_start when v(clk)={vdd/2} rise=1 from=54n to=65n
.meas tran clk_rwl_5_end when v(rwl3)={vdd/2} rise=1 from=54n to=65n
.meas tran clk_rwl_5 param='clk_rwl_5_end-clk_rwl_5_start'
.meas tran clk_sae_0_start when v(clk)={vdd/2} rise=1 from=4n to=15n
.meas tran clk_sae_0_end when v(sae)={vdd/2} rise=1 from=4n to=15n
.meas tran clk_sae_0 param='clk_sae_0_end-clk_sae_0_start'
.meas tran clk_sae_6_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_sae_6_end when v(sae)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_sae_6 param='clk_sae_6_end-clk_sae_6_start'
.meas tran clk_sae_3_start when v(clk)={vdd/2} rise=1 from=34n to=45n
.meas tran clk_sae_3_end when v(sae)={vdd/2} rise=1 from=34n to=45n
.meas tran clk_sae_3 param='clk_sae_3_end-clk_sae_3_start'
.meas tran clk_sae_4_start when v(clk)={vdd/2} rise=1 from=44n to=55n
.meas tran clk_sae_4_end when v(sae)={vdd/2} rise=1 from=44n to=55n
.meas tran clk_sae_4 param='clk_sae_4_end-clk_sae_4_start'
.meas tran clk_sae_5_start when v(clk)={vdd/2} rise=1 from=54n to=65n
.meas tran clk_sae_5_end when v(sae)={vdd/2} rise=1 from=54n to=65n
.meas tran clk_sae_5 param='clk_sae_5_end-clk_sae_5_start'
.meas tran clk_wl_2_start when v(clk)={vdd/2} rise=1 from=24n to=35n
.meas tran clk_wl_2_end when v(wl5)={vdd/2} rise=1 from=24n to=35n
.meas tran clk_wl_2 param='clk_wl_2_end-clk_wl_2_start'
.meas tran clk_to_rwl_ps param='1e12*max(max(clk_rwl_3,clk_rwl_4),clk_rwl_5)'
.meas tran clk_to_sae_ps param='1e12*max(max(clk_sae_3,clk_sae_4),clk_sae_5)'
.meas tran clk_to_sae_cal_ps param='1e12*max(clk_sae_0,clk_sae_6)'
.meas tran sae_minus_rwl_ps param='1e12*min(min((clk_sae_3-clk_rwl_3),(clk_sae_4-clk_rwl_4)),(clk_sae_5-clk_rwl_5))'
.meas tran clk_to_wl_ps param='1e12*clk_wl_2'

* read bitline 100 mV below the precharge level, from RWL at 50%
.meas tran bitline_3_start when v(rwl3)={vdd/2} rise=1 from=34n to=45n
.meas tran bitline_3_end when v(rbl0)={vdd-0.1} fall=1 from=34n to=45n
.meas tran bitline_3 param='bitline_3_end-bitline_3_start'
.meas tran bitline_4_start when v(rwl5)={vdd/2} rise=1 from=44n to=55n
.meas tran bitline_4_end when v(rblb0)={vdd-0.1} fall=1 from=44n to=55n
.meas tran bitline_4 param='bitline_4_end-bitline_4_start'
.meas tran bitline_5_start when v(rwl3)={vdd/2} rise=1 from=54n to=65n
.meas tran bitline_5_end when v(rbl0)={vdd-0.1} fall=1 from=54n to=65n
.meas tran bitline_5 param='bitline_5_end-bitline_5_start'
.meas tran bitline_100mv_ps param='1e12*max(max(bitline_3,bitline_4),bitline_5)'

* precharge against the word lines, pre_n at 90% before a line reaches 10% and after it falls
.meas tran lead_2_start when v(pre_n)={0.9*vdd} rise=1 from=24n to=35n
.meas tran lead_2_end when v(wl5)={0.1*vdd} rise=1 from=24n to=35n
.meas tran lead_2 param='lead_2_end-lead_2_start'
.meas tran lag_2_start when v(wl5)={0.1*vdd} fall=1 from=24n to=35n
.meas tran lag_2_end when v(pre_n)={0.9*vdd} fall=1 from=24n to=35n
.meas tran lag_2 param='lag_2_end-lag_2_start'
.meas tran lead_3_start when v(pre_n)={0.9*vdd} rise=1 from=34n to=45n
.meas tran lead_3_end when v(rwl3)={0.1*vdd} rise=1 from=34n to=45n
.meas tran lead_3 param='lead_3_end-lead_3_start'
.meas tran lag_3_start when v(rwl3)={0.1*vdd} fall=1 from=34n to=45n
.meas tran lag_3_end when v(pre_n)={0.9*vdd} fall=1 from=34n to=45n
.meas tran lag_3 param='lag_3_end-lag_3_start'
.meas tran lead_4_start when v(pre_n)={0.9*vdd} rise=1 from=44n to=55n
.meas tran lead_4_end when v(rwl5)={0.1*vdd} rise=1 from=44n to=55n
.meas tran lead_4 param='lead_4_end-lead_4_start'
.meas tran lag_4_start when v(rwl5)={0.1*vdd} fall=1 from=44n to=55n
.meas tran lag_4_end when v(pre_n)={0.9*vdd} fall=1 from=44n to=55n
.meas tran lag_4 param='lag_4_end-lag_4_start'
.meas tran lead_5_start when v(pre_n)={0.9*vdd} rise=1 from=54n to=65n
.meas tran lead_5_end when v(rwl3)={0.1*vdd} rise=1 from=54n to=65n
.meas tran lead_5 param='lead_5_end-lead_5_start'
.meas tran lag_5_start when v(rwl3)={0.1*vdd} fall=1 from=54n to=65n
.meas tran lag_5_end when v(pre_n)={0.9*vdd} fall=1 from=54n to=65n
.meas tran lag_5 param='lag_5_end-lag_5_start'
.meas tran pre_lead_ps param='1e12*min(min(min(lead_2,lead_3),lead_4),lead_5)'
.meas tran pre_lag_ps param='1e12*min(min(min(lag_2,lag_3),lag_4),lag_5)'

* slowest clock to q, last edge, where every register input toggles
.meas tran clk_q_addr0_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr0_end when v(ca0)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr0 param='clk_q_addr0_end-clk_q_addr0_start'
.meas tran clk_q_addr1_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr1_end when v(ca1)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr1 param='clk_q_addr1_end-clk_q_addr1_start'
.meas tran clk_q_addr2_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr2_end when v(ra0)={vdd/2} fall=1 from=64n to=68n
.meas tran clk_q_addr2 param='clk_q_addr2_end-clk_q_addr2_start'
.meas tran clk_q_addr3_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr3_end when v(ra1)={vdd/2} fall=1 from=64n to=68n
.meas tran clk_q_addr3 param='clk_q_addr3_end-clk_q_addr3_start'
.meas tran clk_q_addr4_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr4_end when v(ra2)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr4 param='clk_q_addr4_end-clk_q_addr4_start'
.meas tran clk_q_addr5_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr5_end when v(ra3)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_addr5 param='clk_q_addr5_end-clk_q_addr5_start'
.meas tran clk_q_din0_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_din0_end when v(din_q0)={vdd/2} fall=1 from=64n to=68n
.meas tran clk_q_din0 param='clk_q_din0_end-clk_q_din0_start'
.meas tran clk_q_din1_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_din1_end when v(din_q1)={vdd/2} fall=1 from=64n to=68n
.meas tran clk_q_din1 param='clk_q_din1_end-clk_q_din1_start'
.meas tran clk_q_din2_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_din2_end when v(din_q2)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_din2 param='clk_q_din2_end-clk_q_din2_start'
.meas tran clk_q_din3_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_din3_end when v(din_q3)={vdd/2} fall=1 from=64n to=68n
.meas tran clk_q_din3 param='clk_q_din3_end-clk_q_din3_start'
.meas tran clk_q_we_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_we_end when v(xtiming.we_q)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_we param='clk_q_we_end-clk_q_we_start'
.meas tran clk_q_access_en_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_access_en_end when v(round_en)={vdd/2} fall=1 from=64n to=68n
.meas tran clk_q_access_en param='clk_q_access_en_end-clk_q_access_en_start'
.meas tran clk_q_cal_mode_start when v(clk)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_cal_mode_end when v(xtiming.cal_q)={vdd/2} rise=1 from=64n to=68n
.meas tran clk_q_cal_mode param='clk_q_cal_mode_end-clk_q_cal_mode_start'
.meas tran clk_to_q_ps param='1e12*max(max(max(max(max(max(max(max(max(max(max(max(clk_q_addr0,clk_q_addr1),clk_q_addr2),clk_q_addr3),clk_q_addr4),clk_q_addr5),clk_q_din0),clk_q_din1),clk_q_din2),clk_q_din3),clk_q_we),clk_q_access_en),clk_q_cal_mode)'

.end
