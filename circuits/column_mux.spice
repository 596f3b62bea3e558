* Column mux, four columns onto one sense amplifier

.subckt column_mux rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 sa_in sa_inb wd wdb vdd vss
* read pass, PMOS so the precharged high side passes at full level. The falling side
* bottoms out near the PMOS threshold, after the amplifier has decided. 2 um, so the
* differential reaches the amplifier's hold capacitors through the isolation pfets before SAE
xrp0 rbl0  csel_n0 sa_in  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn0 rblb0 csel_n0 sa_inb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp1 rbl1  csel_n1 sa_in  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn1 rblb1 csel_n1 sa_inb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 rbl2  csel_n2 sa_in  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 rblb2 csel_n2 sa_inb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp3 rbl3  csel_n3 sa_in  vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn3 rblb3 csel_n3 sa_inb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write pass, NMOS to carry a full low onto the write bitline
xwp0 wbl0  csel0 wd  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwn0 wblb0 csel0 wdb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwp1 wbl1  csel1 wd  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwn1 wblb1 csel1 wdb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwp2 wbl2  csel2 wd  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwn2 wblb2 csel2 wdb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwp3 wbl3  csel3 wd  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwn3 wblb3 csel3 wdb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
