Half-select disturb during a write

.csparam supply = {vdd}

vdd vdd 0 {vdd}

* column address moves from word 2 to word 1 at the clock edge
vca0 ca0_source 0 pwl(0 0 0.3n 0 0.4n {vdd})
rca0 ca0_source ca0 500
vca1 ca1_source 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)
rca1 ca1_source ca1 500
vwlen wl_en_source 0 pwl(0 0 1.2n 0 1.3n {vdd} 4.2n {vdd} 4.3n 0)
rwlen wl_en_source wl_en 500

* column decoder, with the select wires of four sense columns
xcolumn ca0 ca1 wl_en wwl0 wwl1 wwl2 wwl3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3
+ vdd 0 column_decoder
cw_csel0 csel0 0 10f
cw_csel1 csel1 0 10f
cw_csel2 csel2 0 10f
cw_csel3 csel3 0 10f
cw_csel_n0 csel_n0 0 10f
cw_csel_n1 csel_n1 0 10f
cw_csel_n2 csel_n2 0 10f
cw_csel_n3 csel_n3 0 10f

* row 5 word line with the row driver's rise, the other word lines held low by theirs
vwl wl_source 0 pwl(0 0 1.3n 0 1.4n {vdd} 4.3n {vdd} 4.4n 0)
rwl5 wl_source wl5 300
rwl0 wl0 0 300
rwl1 wl1 0 300
rwl2 wl2 0 300
rwl3 wl3 0 300
rwl4 wl4 0 300
rwl6 wl6 0 300
rwl7 wl7 0 300
rwl8 wl8 0 300
rwl9 wl9 0 300
rwl10 wl10 0 300
rwl11 wl11 0 300
rwl12 wl12 0 300
rwl13 wl13 0 300
rwl14 wl14 0 300
rwl15 wl15 0 300
rrwl0 rwl0 0 300
rrwl1 rwl1 0 300
rrwl2 rwl2 0 300
rrwl3 rwl3 0 300
rrwl4 rwl4 0 300
rrwl5 rwl5 0 300
rrwl6 rwl6 0 300
rrwl7 rwl7 0 300
rrwl8 rwl8 0 300
rrwl9 rwl9 0 300
rrwl10 rwl10 0 300
rrwl11 rwl11 0 300
rrwl12 rwl12 0 300
rrwl13 rwl13 0 300
rrwl14 rwl14 0 300
rrwl15 rwl15 0 300

* precharge off for the write, back on after the word lines fall
vpre pre_source 0 pwl(0 0 0.9n 0 1.0n {vdd} 4.6n {vdd} 4.7n 0)
rpre pre_source pre_n 100
vwen wen_source 0 pwl(0 0 1.2n 0 1.3n {vdd} 4.3n {vdd} 4.4n 0)
rwen wen_source wen 100
vdin din_source 0 {vdd}
rdin din_source din 100

* write paths of the four sense columns, writing 1 over the stored 0
xprecharge0 rbl0 rblb0 wbl0 wblb0 pre_n vdd precharge
xprecharge1 rbl1 rblb1 wbl1 wblb1 pre_n vdd precharge
xprecharge2 rbl2 rblb2 wbl2 wblb2 pre_n vdd precharge
xprecharge3 rbl3 rblb3 wbl3 wblb3 pre_n vdd precharge
xmux0 rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3
+ wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 sa_in0 sa_inb0 wd0 wdb0 vdd 0 column_mux
csa0 sa_in0 0 5f
csab0 sa_inb0 0 5f
xdriver0 din wen wd0 wdb0 vdd 0 write_driver

xprecharge4 rbl4 rblb4 wbl4 wblb4 pre_n vdd precharge
xprecharge5 rbl5 rblb5 wbl5 wblb5 pre_n vdd precharge
xprecharge6 rbl6 rblb6 wbl6 wblb6 pre_n vdd precharge
xprecharge7 rbl7 rblb7 wbl7 wblb7 pre_n vdd precharge
xmux1 rbl4 rbl5 rbl6 rbl7 rblb4 rblb5 rblb6 rblb7
+ wbl4 wbl5 wbl6 wbl7 wblb4 wblb5 wblb6 wblb7
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 sa_in1 sa_inb1 wd1 wdb1 vdd 0 column_mux
csa1 sa_in1 0 5f
csab1 sa_inb1 0 5f
xdriver1 din wen wd1 wdb1 vdd 0 write_driver

xprecharge8 rbl8 rblb8 wbl8 wblb8 pre_n vdd precharge
xprecharge9 rbl9 rblb9 wbl9 wblb9 pre_n vdd precharge
xprecharge10 rbl10 rblb10 wbl10 wblb10 pre_n vdd precharge
xprecharge11 rbl11 rblb11 wbl11 wblb11 pre_n vdd precharge
xmux2 rbl8 rbl9 rbl10 rbl11 rblb8 rblb9 rblb10 rblb11
+ wbl8 wbl9 wbl10 wbl11 wblb8 wblb9 wblb10 wblb11
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 sa_in2 sa_inb2 wd2 wdb2 vdd 0 column_mux
csa2 sa_in2 0 5f
csab2 sa_inb2 0 5f
xdriver2 din wen wd2 wdb2 vdd 0 write_driver

xprecharge12 rbl12 rblb12 wbl12 wblb12 pre_n vdd precharge
xprecharge13 rbl13 rblb13 wbl13 wblb13 pre_n vdd precharge
xprecharge14 rbl14 rblb14 wbl14 wblb14 pre_n vdd precharge
xprecharge15 rbl15 rblb15 wbl15 wblb15 pre_n vdd precharge
xmux3 rbl12 rbl13 rbl14 rbl15 rblb12 rblb13 rblb14 rblb15
+ wbl12 wbl13 wbl14 wbl15 wblb12 wblb13 wblb14 wblb15
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 sa_in3 sa_inb3 wd3 wdb3 vdd 0 column_mux
csa3 sa_in3 0 5f
csab3 sa_inb3 0 5f
xdriver3 din wen wd3 wdb3 vdd 0 write_driver

* Only row 5 and word 1's columns are built. The other cells sit on idle lines, so they are
* left out to keep the run short, and their load is added at 0.3 fF of junction a bitline
* and 2.2 fF of gate a word line.
xr0c1 wbl1 wblb1 rbl1 rblb1 wl0 wwl1 rwl0 vdd 0 bitcell
xr0c5 wbl5 wblb5 rbl5 rblb5 wl0 wwl1 rwl0 vdd 0 bitcell
xr0c9 wbl9 wblb9 rbl9 rblb9 wl0 wwl1 rwl0 vdd 0 bitcell
xr0c13 wbl13 wblb13 rbl13 rblb13 wl0 wwl1 rwl0 vdd 0 bitcell
xr1c1 wbl1 wblb1 rbl1 rblb1 wl1 wwl1 rwl1 vdd 0 bitcell
xr1c5 wbl5 wblb5 rbl5 rblb5 wl1 wwl1 rwl1 vdd 0 bitcell
xr1c9 wbl9 wblb9 rbl9 rblb9 wl1 wwl1 rwl1 vdd 0 bitcell
xr1c13 wbl13 wblb13 rbl13 rblb13 wl1 wwl1 rwl1 vdd 0 bitcell
xr2c1 wbl1 wblb1 rbl1 rblb1 wl2 wwl1 rwl2 vdd 0 bitcell
xr2c5 wbl5 wblb5 rbl5 rblb5 wl2 wwl1 rwl2 vdd 0 bitcell
xr2c9 wbl9 wblb9 rbl9 rblb9 wl2 wwl1 rwl2 vdd 0 bitcell
xr2c13 wbl13 wblb13 rbl13 rblb13 wl2 wwl1 rwl2 vdd 0 bitcell
xr3c1 wbl1 wblb1 rbl1 rblb1 wl3 wwl1 rwl3 vdd 0 bitcell
xr3c5 wbl5 wblb5 rbl5 rblb5 wl3 wwl1 rwl3 vdd 0 bitcell
xr3c9 wbl9 wblb9 rbl9 rblb9 wl3 wwl1 rwl3 vdd 0 bitcell
xr3c13 wbl13 wblb13 rbl13 rblb13 wl3 wwl1 rwl3 vdd 0 bitcell
xr4c1 wbl1 wblb1 rbl1 rblb1 wl4 wwl1 rwl4 vdd 0 bitcell
xr4c5 wbl5 wblb5 rbl5 rblb5 wl4 wwl1 rwl4 vdd 0 bitcell
xr4c9 wbl9 wblb9 rbl9 rblb9 wl4 wwl1 rwl4 vdd 0 bitcell
xr4c13 wbl13 wblb13 rbl13 rblb13 wl4 wwl1 rwl4 vdd 0 bitcell
xr5c0 wbl0 wblb0 rbl0 rblb0 wl5 wwl0 rwl5 vdd 0 bitcell
xr5c1 wbl1 wblb1 rbl1 rblb1 wl5 wwl1 rwl5 vdd 0 bitcell
xr5c2 wbl2 wblb2 rbl2 rblb2 wl5 wwl2 rwl5 vdd 0 bitcell
xr5c3 wbl3 wblb3 rbl3 rblb3 wl5 wwl3 rwl5 vdd 0 bitcell
xr5c4 wbl4 wblb4 rbl4 rblb4 wl5 wwl0 rwl5 vdd 0 bitcell
xr5c5 wbl5 wblb5 rbl5 rblb5 wl5 wwl1 rwl5 vdd 0 bitcell
xr5c6 wbl6 wblb6 rbl6 rblb6 wl5 wwl2 rwl5 vdd 0 bitcell
xr5c7 wbl7 wblb7 rbl7 rblb7 wl5 wwl3 rwl5 vdd 0 bitcell
xr5c8 wbl8 wblb8 rbl8 rblb8 wl5 wwl0 rwl5 vdd 0 bitcell
xr5c9 wbl9 wblb9 rbl9 rblb9 wl5 wwl1 rwl5 vdd 0 bitcell
xr5c10 wbl10 wblb10 rbl10 rblb10 wl5 wwl2 rwl5 vdd 0 bitcell
xr5c11 wbl11 wblb11 rbl11 rblb11 wl5 wwl3 rwl5 vdd 0 bitcell
xr5c12 wbl12 wblb12 rbl12 rblb12 wl5 wwl0 rwl5 vdd 0 bitcell
xr5c13 wbl13 wblb13 rbl13 rblb13 wl5 wwl1 rwl5 vdd 0 bitcell
xr5c14 wbl14 wblb14 rbl14 rblb14 wl5 wwl2 rwl5 vdd 0 bitcell
xr5c15 wbl15 wblb15 rbl15 rblb15 wl5 wwl3 rwl5 vdd 0 bitcell
xr6c1 wbl1 wblb1 rbl1 rblb1 wl6 wwl1 rwl6 vdd 0 bitcell
xr6c5 wbl5 wblb5 rbl5 rblb5 wl6 wwl1 rwl6 vdd 0 bitcell
xr6c9 wbl9 wblb9 rbl9 rblb9 wl6 wwl1 rwl6 vdd 0 bitcell
xr6c13 wbl13 wblb13 rbl13 rblb13 wl6 wwl1 rwl6 vdd 0 bitcell
xr7c1 wbl1 wblb1 rbl1 rblb1 wl7 wwl1 rwl7 vdd 0 bitcell
xr7c5 wbl5 wblb5 rbl5 rblb5 wl7 wwl1 rwl7 vdd 0 bitcell
xr7c9 wbl9 wblb9 rbl9 rblb9 wl7 wwl1 rwl7 vdd 0 bitcell
xr7c13 wbl13 wblb13 rbl13 rblb13 wl7 wwl1 rwl7 vdd 0 bitcell
xr8c1 wbl1 wblb1 rbl1 rblb1 wl8 wwl1 rwl8 vdd 0 bitcell
xr8c5 wbl5 wblb5 rbl5 rblb5 wl8 wwl1 rwl8 vdd 0 bitcell
xr8c9 wbl9 wblb9 rbl9 rblb9 wl8 wwl1 rwl8 vdd 0 bitcell
xr8c13 wbl13 wblb13 rbl13 rblb13 wl8 wwl1 rwl8 vdd 0 bitcell
xr9c1 wbl1 wblb1 rbl1 rblb1 wl9 wwl1 rwl9 vdd 0 bitcell
xr9c5 wbl5 wblb5 rbl5 rblb5 wl9 wwl1 rwl9 vdd 0 bitcell
xr9c9 wbl9 wblb9 rbl9 rblb9 wl9 wwl1 rwl9 vdd 0 bitcell
xr9c13 wbl13 wblb13 rbl13 rblb13 wl9 wwl1 rwl9 vdd 0 bitcell
xr10c1 wbl1 wblb1 rbl1 rblb1 wl10 wwl1 rwl10 vdd 0 bitcell
xr10c5 wbl5 wblb5 rbl5 rblb5 wl10 wwl1 rwl10 vdd 0 bitcell
xr10c9 wbl9 wblb9 rbl9 rblb9 wl10 wwl1 rwl10 vdd 0 bitcell
xr10c13 wbl13 wblb13 rbl13 rblb13 wl10 wwl1 rwl10 vdd 0 bitcell
xr11c1 wbl1 wblb1 rbl1 rblb1 wl11 wwl1 rwl11 vdd 0 bitcell
xr11c5 wbl5 wblb5 rbl5 rblb5 wl11 wwl1 rwl11 vdd 0 bitcell
xr11c9 wbl9 wblb9 rbl9 rblb9 wl11 wwl1 rwl11 vdd 0 bitcell
xr11c13 wbl13 wblb13 rbl13 rblb13 wl11 wwl1 rwl11 vdd 0 bitcell
xr12c1 wbl1 wblb1 rbl1 rblb1 wl12 wwl1 rwl12 vdd 0 bitcell
xr12c5 wbl5 wblb5 rbl5 rblb5 wl12 wwl1 rwl12 vdd 0 bitcell
xr12c9 wbl9 wblb9 rbl9 rblb9 wl12 wwl1 rwl12 vdd 0 bitcell
xr12c13 wbl13 wblb13 rbl13 rblb13 wl12 wwl1 rwl12 vdd 0 bitcell
xr13c1 wbl1 wblb1 rbl1 rblb1 wl13 wwl1 rwl13 vdd 0 bitcell
xr13c5 wbl5 wblb5 rbl5 rblb5 wl13 wwl1 rwl13 vdd 0 bitcell
xr13c9 wbl9 wblb9 rbl9 rblb9 wl13 wwl1 rwl13 vdd 0 bitcell
xr13c13 wbl13 wblb13 rbl13 rblb13 wl13 wwl1 rwl13 vdd 0 bitcell
xr14c1 wbl1 wblb1 rbl1 rblb1 wl14 wwl1 rwl14 vdd 0 bitcell
xr14c5 wbl5 wblb5 rbl5 rblb5 wl14 wwl1 rwl14 vdd 0 bitcell
xr14c9 wbl9 wblb9 rbl9 rblb9 wl14 wwl1 rwl14 vdd 0 bitcell
xr14c13 wbl13 wblb13 rbl13 rblb13 wl14 wwl1 rwl14 vdd 0 bitcell
xr15c1 wbl1 wblb1 rbl1 rblb1 wl15 wwl1 rwl15 vdd 0 bitcell
xr15c5 wbl5 wblb5 rbl5 rblb5 wl15 wwl1 rwl15 vdd 0 bitcell
xr15c9 wbl9 wblb9 rbl9 rblb9 wl15 wwl1 rwl15 vdd 0 bitcell
xr15c13 wbl13 wblb13 rbl13 rblb13 wl15 wwl1 rwl15 vdd 0 bitcell

* bitline wires and left-out cells
c_wbl0 wbl0 0 11.7f
c_wbl1 wbl1 0 7.2f
c_wbl2 wbl2 0 11.7f
c_wbl3 wbl3 0 11.7f
c_wbl4 wbl4 0 11.7f
c_wbl5 wbl5 0 7.2f
c_wbl6 wbl6 0 11.7f
c_wbl7 wbl7 0 11.7f
c_wbl8 wbl8 0 11.7f
c_wbl9 wbl9 0 7.2f
c_wbl10 wbl10 0 11.7f
c_wbl11 wbl11 0 11.7f
c_wbl12 wbl12 0 11.7f
c_wbl13 wbl13 0 7.2f
c_wbl14 wbl14 0 11.7f
c_wbl15 wbl15 0 11.7f
c_wblb0 wblb0 0 11.7f
c_wblb1 wblb1 0 7.2f
c_wblb2 wblb2 0 11.7f
c_wblb3 wblb3 0 11.7f
c_wblb4 wblb4 0 11.7f
c_wblb5 wblb5 0 7.2f
c_wblb6 wblb6 0 11.7f
c_wblb7 wblb7 0 11.7f
c_wblb8 wblb8 0 11.7f
c_wblb9 wblb9 0 7.2f
c_wblb10 wblb10 0 11.7f
c_wblb11 wblb11 0 11.7f
c_wblb12 wblb12 0 11.7f
c_wblb13 wblb13 0 7.2f
c_wblb14 wblb14 0 11.7f
c_wblb15 wblb15 0 11.7f
c_rbl0 rbl0 0 11.7f
c_rbl1 rbl1 0 7.2f
c_rbl2 rbl2 0 11.7f
c_rbl3 rbl3 0 11.7f
c_rbl4 rbl4 0 11.7f
c_rbl5 rbl5 0 7.2f
c_rbl6 rbl6 0 11.7f
c_rbl7 rbl7 0 11.7f
c_rbl8 rbl8 0 11.7f
c_rbl9 rbl9 0 7.2f
c_rbl10 rbl10 0 11.7f
c_rbl11 rbl11 0 11.7f
c_rbl12 rbl12 0 11.7f
c_rbl13 rbl13 0 7.2f
c_rbl14 rbl14 0 11.7f
c_rbl15 rbl15 0 11.7f
c_rblb0 rblb0 0 11.7f
c_rblb1 rblb1 0 7.2f
c_rblb2 rblb2 0 11.7f
c_rblb3 rblb3 0 11.7f
c_rblb4 rblb4 0 11.7f
c_rblb5 rblb5 0 7.2f
c_rblb6 rblb6 0 11.7f
c_rblb7 rblb7 0 11.7f
c_rblb8 rblb8 0 11.7f
c_rblb9 rblb9 0 7.2f
c_rblb10 rblb10 0 11.7f
c_rblb11 rblb11 0 11.7f
c_rblb12 rblb12 0 11.7f
c_rblb13 rblb13 0 7.2f
c_rblb14 rblb14 0 11.7f
c_rblb15 rblb15 0 11.7f

* word line wires and left-out cells
c_wl0 wl0 0 36.0f
c_wl1 wl1 0 36.0f
c_wl2 wl2 0 36.0f
c_wl3 wl3 0 36.0f
c_wl4 wl4 0 36.0f
c_wl5 wl5 0 9.6f
c_wl6 wl6 0 36.0f
c_wl7 wl7 0 36.0f
c_wl8 wl8 0 36.0f
c_wl9 wl9 0 36.0f
c_wl10 wl10 0 36.0f
c_wl11 wl11 0 36.0f
c_wl12 wl12 0 36.0f
c_wl13 wl13 0 36.0f
c_wl14 wl14 0 36.0f
c_wl15 wl15 0 36.0f
c_rwl0 rwl0 0 36.0f
c_rwl1 rwl1 0 36.0f
c_rwl2 rwl2 0 36.0f
c_rwl3 rwl3 0 36.0f
c_rwl4 rwl4 0 36.0f
c_rwl5 rwl5 0 9.6f
c_rwl6 rwl6 0 36.0f
c_rwl7 rwl7 0 36.0f
c_rwl8 rwl8 0 36.0f
c_rwl9 rwl9 0 36.0f
c_rwl10 rwl10 0 36.0f
c_rwl11 rwl11 0 36.0f
c_rwl12 rwl12 0 36.0f
c_rwl13 rwl13 0 36.0f
c_rwl14 rwl14 0 36.0f
c_rwl15 rwl15 0 36.0f
c_wwl0 wwl0 0 168.0f
c_wwl1 wwl1 0 36.0f
c_wwl2 wwl2 0 168.0f
c_wwl3 wwl3 0 168.0f

* Checkerboard contents. Every n and nb starts high, so each low storage node has a high n
* above it, as after a write elsewhere in its row.
.ic v(xr0c1.q)={vdd*1} v(xr0c1.qb)={vdd*0} v(xr0c1.n)={vdd} v(xr0c1.nb)={vdd}
.ic v(xr0c5.q)={vdd*1} v(xr0c5.qb)={vdd*0} v(xr0c5.n)={vdd} v(xr0c5.nb)={vdd}
.ic v(xr0c9.q)={vdd*1} v(xr0c9.qb)={vdd*0} v(xr0c9.n)={vdd} v(xr0c9.nb)={vdd}
.ic v(xr0c13.q)={vdd*1} v(xr0c13.qb)={vdd*0} v(xr0c13.n)={vdd} v(xr0c13.nb)={vdd}
.ic v(xr1c1.q)={vdd*0} v(xr1c1.qb)={vdd*1} v(xr1c1.n)={vdd} v(xr1c1.nb)={vdd}
.ic v(xr1c5.q)={vdd*0} v(xr1c5.qb)={vdd*1} v(xr1c5.n)={vdd} v(xr1c5.nb)={vdd}
.ic v(xr1c9.q)={vdd*0} v(xr1c9.qb)={vdd*1} v(xr1c9.n)={vdd} v(xr1c9.nb)={vdd}
.ic v(xr1c13.q)={vdd*0} v(xr1c13.qb)={vdd*1} v(xr1c13.n)={vdd} v(xr1c13.nb)={vdd}
.ic v(xr2c1.q)={vdd*1} v(xr2c1.qb)={vdd*0} v(xr2c1.n)={vdd} v(xr2c1.nb)={vdd}
.ic v(xr2c5.q)={vdd*1} v(xr2c5.qb)={vdd*0} v(xr2c5.n)={vdd} v(xr2c5.nb)={vdd}
.ic v(xr2c9.q)={vdd*1} v(xr2c9.qb)={vdd*0} v(xr2c9.n)={vdd} v(xr2c9.nb)={vdd}
.ic v(xr2c13.q)={vdd*1} v(xr2c13.qb)={vdd*0} v(xr2c13.n)={vdd} v(xr2c13.nb)={vdd}
.ic v(xr3c1.q)={vdd*0} v(xr3c1.qb)={vdd*1} v(xr3c1.n)={vdd} v(xr3c1.nb)={vdd}
.ic v(xr3c5.q)={vdd*0} v(xr3c5.qb)={vdd*1} v(xr3c5.n)={vdd} v(xr3c5.nb)={vdd}
.ic v(xr3c9.q)={vdd*0} v(xr3c9.qb)={vdd*1} v(xr3c9.n)={vdd} v(xr3c9.nb)={vdd}
.ic v(xr3c13.q)={vdd*0} v(xr3c13.qb)={vdd*1} v(xr3c13.n)={vdd} v(xr3c13.nb)={vdd}
.ic v(xr4c1.q)={vdd*1} v(xr4c1.qb)={vdd*0} v(xr4c1.n)={vdd} v(xr4c1.nb)={vdd}
.ic v(xr4c5.q)={vdd*1} v(xr4c5.qb)={vdd*0} v(xr4c5.n)={vdd} v(xr4c5.nb)={vdd}
.ic v(xr4c9.q)={vdd*1} v(xr4c9.qb)={vdd*0} v(xr4c9.n)={vdd} v(xr4c9.nb)={vdd}
.ic v(xr4c13.q)={vdd*1} v(xr4c13.qb)={vdd*0} v(xr4c13.n)={vdd} v(xr4c13.nb)={vdd}
.ic v(xr5c0.q)={vdd*1} v(xr5c0.qb)={vdd*0} v(xr5c0.n)={vdd} v(xr5c0.nb)={vdd}
.ic v(xr5c1.q)={vdd*0} v(xr5c1.qb)={vdd*1} v(xr5c1.n)={vdd} v(xr5c1.nb)={vdd}
.ic v(xr5c2.q)={vdd*1} v(xr5c2.qb)={vdd*0} v(xr5c2.n)={vdd} v(xr5c2.nb)={vdd}
.ic v(xr5c3.q)={vdd*0} v(xr5c3.qb)={vdd*1} v(xr5c3.n)={vdd} v(xr5c3.nb)={vdd}
.ic v(xr5c4.q)={vdd*1} v(xr5c4.qb)={vdd*0} v(xr5c4.n)={vdd} v(xr5c4.nb)={vdd}
.ic v(xr5c5.q)={vdd*0} v(xr5c5.qb)={vdd*1} v(xr5c5.n)={vdd} v(xr5c5.nb)={vdd}
.ic v(xr5c6.q)={vdd*1} v(xr5c6.qb)={vdd*0} v(xr5c6.n)={vdd} v(xr5c6.nb)={vdd}
.ic v(xr5c7.q)={vdd*0} v(xr5c7.qb)={vdd*1} v(xr5c7.n)={vdd} v(xr5c7.nb)={vdd}
.ic v(xr5c8.q)={vdd*1} v(xr5c8.qb)={vdd*0} v(xr5c8.n)={vdd} v(xr5c8.nb)={vdd}
.ic v(xr5c9.q)={vdd*0} v(xr5c9.qb)={vdd*1} v(xr5c9.n)={vdd} v(xr5c9.nb)={vdd}
.ic v(xr5c10.q)={vdd*1} v(xr5c10.qb)={vdd*0} v(xr5c10.n)={vdd} v(xr5c10.nb)={vdd}
.ic v(xr5c11.q)={vdd*0} v(xr5c11.qb)={vdd*1} v(xr5c11.n)={vdd} v(xr5c11.nb)={vdd}
.ic v(xr5c12.q)={vdd*1} v(xr5c12.qb)={vdd*0} v(xr5c12.n)={vdd} v(xr5c12.nb)={vdd}
.ic v(xr5c13.q)={vdd*0} v(xr5c13.qb)={vdd*1} v(xr5c13.n)={vdd} v(xr5c13.nb)={vdd}
.ic v(xr5c14.q)={vdd*1} v(xr5c14.qb)={vdd*0} v(xr5c14.n)={vdd} v(xr5c14.nb)={vdd}
.ic v(xr5c15.q)={vdd*0} v(xr5c15.qb)={vdd*1} v(xr5c15.n)={vdd} v(xr5c15.nb)={vdd}
.ic v(xr6c1.q)={vdd*1} v(xr6c1.qb)={vdd*0} v(xr6c1.n)={vdd} v(xr6c1.nb)={vdd}
.ic v(xr6c5.q)={vdd*1} v(xr6c5.qb)={vdd*0} v(xr6c5.n)={vdd} v(xr6c5.nb)={vdd}
.ic v(xr6c9.q)={vdd*1} v(xr6c9.qb)={vdd*0} v(xr6c9.n)={vdd} v(xr6c9.nb)={vdd}
.ic v(xr6c13.q)={vdd*1} v(xr6c13.qb)={vdd*0} v(xr6c13.n)={vdd} v(xr6c13.nb)={vdd}
.ic v(xr7c1.q)={vdd*0} v(xr7c1.qb)={vdd*1} v(xr7c1.n)={vdd} v(xr7c1.nb)={vdd}
.ic v(xr7c5.q)={vdd*0} v(xr7c5.qb)={vdd*1} v(xr7c5.n)={vdd} v(xr7c5.nb)={vdd}
.ic v(xr7c9.q)={vdd*0} v(xr7c9.qb)={vdd*1} v(xr7c9.n)={vdd} v(xr7c9.nb)={vdd}
.ic v(xr7c13.q)={vdd*0} v(xr7c13.qb)={vdd*1} v(xr7c13.n)={vdd} v(xr7c13.nb)={vdd}
.ic v(xr8c1.q)={vdd*1} v(xr8c1.qb)={vdd*0} v(xr8c1.n)={vdd} v(xr8c1.nb)={vdd}
.ic v(xr8c5.q)={vdd*1} v(xr8c5.qb)={vdd*0} v(xr8c5.n)={vdd} v(xr8c5.nb)={vdd}
.ic v(xr8c9.q)={vdd*1} v(xr8c9.qb)={vdd*0} v(xr8c9.n)={vdd} v(xr8c9.nb)={vdd}
.ic v(xr8c13.q)={vdd*1} v(xr8c13.qb)={vdd*0} v(xr8c13.n)={vdd} v(xr8c13.nb)={vdd}
.ic v(xr9c1.q)={vdd*0} v(xr9c1.qb)={vdd*1} v(xr9c1.n)={vdd} v(xr9c1.nb)={vdd}
.ic v(xr9c5.q)={vdd*0} v(xr9c5.qb)={vdd*1} v(xr9c5.n)={vdd} v(xr9c5.nb)={vdd}
.ic v(xr9c9.q)={vdd*0} v(xr9c9.qb)={vdd*1} v(xr9c9.n)={vdd} v(xr9c9.nb)={vdd}
.ic v(xr9c13.q)={vdd*0} v(xr9c13.qb)={vdd*1} v(xr9c13.n)={vdd} v(xr9c13.nb)={vdd}
.ic v(xr10c1.q)={vdd*1} v(xr10c1.qb)={vdd*0} v(xr10c1.n)={vdd} v(xr10c1.nb)={vdd}
.ic v(xr10c5.q)={vdd*1} v(xr10c5.qb)={vdd*0} v(xr10c5.n)={vdd} v(xr10c5.nb)={vdd}
.ic v(xr10c9.q)={vdd*1} v(xr10c9.qb)={vdd*0} v(xr10c9.n)={vdd} v(xr10c9.nb)={vdd}
.ic v(xr10c13.q)={vdd*1} v(xr10c13.qb)={vdd*0} v(xr10c13.n)={vdd} v(xr10c13.nb)={vdd}
.ic v(xr11c1.q)={vdd*0} v(xr11c1.qb)={vdd*1} v(xr11c1.n)={vdd} v(xr11c1.nb)={vdd}
.ic v(xr11c5.q)={vdd*0} v(xr11c5.qb)={vdd*1} v(xr11c5.n)={vdd} v(xr11c5.nb)={vdd}
.ic v(xr11c9.q)={vdd*0} v(xr11c9.qb)={vdd*1} v(xr11c9.n)={vdd} v(xr11c9.nb)={vdd}
.ic v(xr11c13.q)={vdd*0} v(xr11c13.qb)={vdd*1} v(xr11c13.n)={vdd} v(xr11c13.nb)={vdd}
.ic v(xr12c1.q)={vdd*1} v(xr12c1.qb)={vdd*0} v(xr12c1.n)={vdd} v(xr12c1.nb)={vdd}
.ic v(xr12c5.q)={vdd*1} v(xr12c5.qb)={vdd*0} v(xr12c5.n)={vdd} v(xr12c5.nb)={vdd}
.ic v(xr12c9.q)={vdd*1} v(xr12c9.qb)={vdd*0} v(xr12c9.n)={vdd} v(xr12c9.nb)={vdd}
.ic v(xr12c13.q)={vdd*1} v(xr12c13.qb)={vdd*0} v(xr12c13.n)={vdd} v(xr12c13.nb)={vdd}
.ic v(xr13c1.q)={vdd*0} v(xr13c1.qb)={vdd*1} v(xr13c1.n)={vdd} v(xr13c1.nb)={vdd}
.ic v(xr13c5.q)={vdd*0} v(xr13c5.qb)={vdd*1} v(xr13c5.n)={vdd} v(xr13c5.nb)={vdd}
.ic v(xr13c9.q)={vdd*0} v(xr13c9.qb)={vdd*1} v(xr13c9.n)={vdd} v(xr13c9.nb)={vdd}
.ic v(xr13c13.q)={vdd*0} v(xr13c13.qb)={vdd*1} v(xr13c13.n)={vdd} v(xr13c13.nb)={vdd}
.ic v(xr14c1.q)={vdd*1} v(xr14c1.qb)={vdd*0} v(xr14c1.n)={vdd} v(xr14c1.nb)={vdd}
.ic v(xr14c5.q)={vdd*1} v(xr14c5.qb)={vdd*0} v(xr14c5.n)={vdd} v(xr14c5.nb)={vdd}
.ic v(xr14c9.q)={vdd*1} v(xr14c9.qb)={vdd*0} v(xr14c9.n)={vdd} v(xr14c9.nb)={vdd}
.ic v(xr14c13.q)={vdd*1} v(xr14c13.qb)={vdd*0} v(xr14c13.n)={vdd} v(xr14c13.nb)={vdd}
.ic v(xr15c1.q)={vdd*0} v(xr15c1.qb)={vdd*1} v(xr15c1.n)={vdd} v(xr15c1.nb)={vdd}
.ic v(xr15c5.q)={vdd*0} v(xr15c5.qb)={vdd*1} v(xr15c5.n)={vdd} v(xr15c5.nb)={vdd}
.ic v(xr15c9.q)={vdd*0} v(xr15c9.qb)={vdd*1} v(xr15c9.n)={vdd} v(xr15c9.nb)={vdd}
.ic v(xr15c13.q)={vdd*0} v(xr15c13.qb)={vdd*1} v(xr15c13.n)={vdd} v(xr15c13.nb)={vdd}

.control
set num_threads=1
save v(xr5c1.q) v(xr5c5.q) v(xr5c9.q) v(xr5c13.q)
save v(xr0c1.q) v(xr0c1.qb) v(xr1c1.q) v(xr1c1.qb) v(xr2c1.q) v(xr2c1.qb) v(xr3c1.q) v(xr3c1.qb)
save v(xr4c1.q) v(xr4c1.qb) v(xr6c1.q) v(xr6c1.qb) v(xr7c1.q) v(xr7c1.qb) v(xr8c1.q) v(xr8c1.qb)
save v(xr9c1.q) v(xr9c1.qb) v(xr10c1.q) v(xr10c1.qb) v(xr11c1.q) v(xr11c1.qb) v(xr12c1.q) v(xr12c1.qb)
save v(xr13c1.q) v(xr13c1.qb) v(xr14c1.q) v(xr14c1.qb) v(xr15c1.q) v(xr15c1.qb) v(xr0c5.q) v(xr0c5.qb)
save v(xr1c5.q) v(xr1c5.qb) v(xr2c5.q) v(xr2c5.qb) v(xr3c5.q) v(xr3c5.qb) v(xr4c5.q) v(xr4c5.qb)
save v(xr6c5.q) v(xr6c5.qb) v(xr7c5.q) v(xr7c5.qb) v(xr8c5.q) v(xr8c5.qb) v(xr9c5.q) v(xr9c5.qb)
save v(xr10c5.q) v(xr10c5.qb) v(xr11c5.q) v(xr11c5.qb) v(xr12c5.q) v(xr12c5.qb) v(xr13c5.q) v(xr13c5.qb)
save v(xr14c5.q) v(xr14c5.qb) v(xr15c5.q) v(xr15c5.qb) v(xr0c9.q) v(xr0c9.qb) v(xr1c9.q) v(xr1c9.qb)
save v(xr2c9.q) v(xr2c9.qb) v(xr3c9.q) v(xr3c9.qb) v(xr4c9.q) v(xr4c9.qb) v(xr6c9.q) v(xr6c9.qb)
save v(xr7c9.q) v(xr7c9.qb) v(xr8c9.q) v(xr8c9.qb) v(xr9c9.q) v(xr9c9.qb) v(xr10c9.q) v(xr10c9.qb)
save v(xr11c9.q) v(xr11c9.qb) v(xr12c9.q) v(xr12c9.qb) v(xr13c9.q) v(xr13c9.qb) v(xr14c9.q) v(xr14c9.qb)
save v(xr15c9.q) v(xr15c9.qb) v(xr0c13.q) v(xr0c13.qb) v(xr1c13.q) v(xr1c13.qb) v(xr2c13.q) v(xr2c13.qb)
save v(xr3c13.q) v(xr3c13.qb) v(xr4c13.q) v(xr4c13.qb) v(xr6c13.q) v(xr6c13.qb) v(xr7c13.q) v(xr7c13.qb)
save v(xr8c13.q) v(xr8c13.qb) v(xr9c13.q) v(xr9c13.qb) v(xr10c13.q) v(xr10c13.qb) v(xr11c13.q) v(xr11c13.qb)
save v(xr12c13.q) v(xr12c13.qb) v(xr13c13.q) v(xr13c13.qb) v(xr14c13.q) v(xr14c13.qb) v(xr15c13.q) v(xr15c13.qb)
save v(xr5c0.q) v(xr5c0.qb) v(xr5c2.q) v(xr5c2.qb) v(xr5c3.q) v(xr5c3.qb) v(xr5c4.q) v(xr5c4.qb)
save v(xr5c6.q) v(xr5c6.qb) v(xr5c7.q) v(xr5c7.qb) v(xr5c8.q) v(xr5c8.qb) v(xr5c10.q) v(xr5c10.qb)
save v(xr5c11.q) v(xr5c11.qb) v(xr5c12.q) v(xr5c12.qb) v(xr5c14.q) v(xr5c14.qb) v(xr5c15.q) v(xr5c15.qb)
tran 20p 5n

* check that the addressed word was written
let unwritten = 0
foreach node xr5c1.q xr5c5.q xr5c9.q xr5c13.q
  let level = v($node)[length(time) - 1]
  if level lt 0.5 * supply
    echo $node was not written
    let unwritten = unwritten + 1
  end
end

* take the largest distance of any half-selected storage node from its start
set half = ( )
set half = ( $half xr0c1.q xr0c1.qb xr1c1.q xr1c1.qb xr2c1.q xr2c1.qb xr3c1.q xr3c1.qb )
set half = ( $half xr4c1.q xr4c1.qb xr6c1.q xr6c1.qb xr7c1.q xr7c1.qb xr8c1.q xr8c1.qb )
set half = ( $half xr9c1.q xr9c1.qb xr10c1.q xr10c1.qb xr11c1.q xr11c1.qb xr12c1.q xr12c1.qb )
set half = ( $half xr13c1.q xr13c1.qb xr14c1.q xr14c1.qb xr15c1.q xr15c1.qb xr0c5.q xr0c5.qb )
set half = ( $half xr1c5.q xr1c5.qb xr2c5.q xr2c5.qb xr3c5.q xr3c5.qb xr4c5.q xr4c5.qb )
set half = ( $half xr6c5.q xr6c5.qb xr7c5.q xr7c5.qb xr8c5.q xr8c5.qb xr9c5.q xr9c5.qb )
set half = ( $half xr10c5.q xr10c5.qb xr11c5.q xr11c5.qb xr12c5.q xr12c5.qb xr13c5.q xr13c5.qb )
set half = ( $half xr14c5.q xr14c5.qb xr15c5.q xr15c5.qb xr0c9.q xr0c9.qb xr1c9.q xr1c9.qb )
set half = ( $half xr2c9.q xr2c9.qb xr3c9.q xr3c9.qb xr4c9.q xr4c9.qb xr6c9.q xr6c9.qb )
set half = ( $half xr7c9.q xr7c9.qb xr8c9.q xr8c9.qb xr9c9.q xr9c9.qb xr10c9.q xr10c9.qb )
set half = ( $half xr11c9.q xr11c9.qb xr12c9.q xr12c9.qb xr13c9.q xr13c9.qb xr14c9.q xr14c9.qb )
set half = ( $half xr15c9.q xr15c9.qb xr0c13.q xr0c13.qb xr1c13.q xr1c13.qb xr2c13.q xr2c13.qb )
set half = ( $half xr3c13.q xr3c13.qb xr4c13.q xr4c13.qb xr6c13.q xr6c13.qb xr7c13.q xr7c13.qb )
set half = ( $half xr8c13.q xr8c13.qb xr9c13.q xr9c13.qb xr10c13.q xr10c13.qb xr11c13.q xr11c13.qb )
set half = ( $half xr12c13.q xr12c13.qb xr13c13.q xr13c13.qb xr14c13.q xr14c13.qb xr15c13.q xr15c13.qb )
set half = ( $half xr5c0.q xr5c0.qb xr5c2.q xr5c2.qb xr5c3.q xr5c3.qb xr5c4.q xr5c4.qb )
set half = ( $half xr5c6.q xr5c6.qb xr5c7.q xr5c7.qb xr5c8.q xr5c8.qb xr5c10.q xr5c10.qb )
set half = ( $half xr5c11.q xr5c11.qb xr5c12.q xr5c12.qb xr5c14.q xr5c14.qb xr5c15.q xr5c15.qb )
let worst = 0
let checked = 0
foreach node $half
  let checked = checked + 1
  let move = vecmax(abs(v($node) - v($node)[0]))
  if move gt worst
    let worst = move
    echo largest so far $node
  end
end
echo checked $&checked half-selected storage nodes
if unwritten eq 0
  let disturb = 1000 * worst
  echo disturb_mv = $&disturb
end
.endc
.end
