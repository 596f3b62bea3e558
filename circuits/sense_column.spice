* Sense column, four bitline pairs to one data bit

.subckt sense_column rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din sae trim0 trim1 trim2 trim3 round_en dout vdd vss
* precharge
xpre0 rbl0 rblb0 wbl0 wblb0 pre_n vdd precharge
xpre1 rbl1 rblb1 wbl1 wblb1 pre_n vdd precharge
xpre2 rbl2 rblb2 wbl2 wblb2 pre_n vdd precharge
xpre3 rbl3 rblb3 wbl3 wblb3 pre_n vdd precharge

* mux
xmux rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 sa_in sa_inb wd wdb vdd vss column_mux

* write driver
xwd din wen wd wdb vdd vss write_driver

* sense amplifier
xsa sa_in sa_inb sae trim0 trim1 trim2 trim3 round_en dout vdd vss sense_amp
.ends
