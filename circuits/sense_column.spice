* Sense column, four bitline pairs to one data bit

.subckt sense_column rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din sae trim0 trim1 trim2 trim3 round_en dout vdd vss
* precharge
xpre0 rbl0 rblb0 wbl0 wblb0 pre_n vdd precharge
xpre1 rbl1 rblb1 wbl1 wblb1 pre_n vdd precharge
xpre2 rbl2 rblb2 wbl2 wblb2 pre_n vdd precharge
xpre3 rbl3 rblb3 wbl3 wblb3 pre_n vdd precharge

* mux
xmux rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 mux_out mux_outb wd wdb vdd vss column_mux

* input isolation, off while sae is high
* The amplifier decides on the differential held on sa_in and sa_inb. With the mux left on, the
* input pair's kickback ran through the selected column's mux pfets, whose threshold mismatch
* gave each column an offset of its own that one trim code cannot null.
xisp sa_in  sae mux_out  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisn sa_inb sae mux_outb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors, about 60 fF a side, so the isolated inputs drop about 0.35 V under the tail's
* kickback and not 0.8 V, which slowed the decision at tt by 1 ns
xhcp vss sa_in  vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=3.0 ad=0.696 as=0.696 pd=5.38 ps=5.38
xhcn vss sa_inb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=3.0 ad=0.696 as=0.696 pd=5.38 ps=5.38

* write driver
xwd din wen wd wdb vdd vss write_driver

* sense amplifier
xsa sa_in sa_inb sae trim0 trim1 trim2 trim3 round_en dout vdd vss sense_amp
.ends
