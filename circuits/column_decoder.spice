* Column decoder, 2 to 4

.subckt column_decoder ca0 ca1 wl_en wwl0 wwl1 wwl2 wwl3 csel0 csel1 csel2 csel3
+ csel_n0 csel_n1 csel_n2 csel_n3 vdd vss
* address complements
xia0 ca0 ca0_n vdd vss gate_inv wn=0.5 wp=1.0
xia1 ca1 ca1_n vdd vss gate_inv wn=0.5 wp=1.0

* decode, active low
xdec0 ca0_n ca1_n dec_n0 vdd vss gate_nand2 wn=1.0 wp=1.0
xdec1 ca0   ca1_n dec_n1 vdd vss gate_nand2 wn=1.0 wp=1.0
xdec2 ca0_n ca1   dec_n2 vdd vss gate_nand2 wn=1.0 wp=1.0
xdec3 ca0   ca1   dec_n3 vdd vss gate_nand2 wn=1.0 wp=1.0

* write pass selects, 8 NMOS gates of 1.5 um, a NAND input and wire, about 35 fF
xsel0 dec_n0 csel0 vdd vss gate_inv wn=1.0 wp=2.0
xsel1 dec_n1 csel1 vdd vss gate_inv wn=1.0 wp=2.0
xsel2 dec_n2 csel2 vdd vss gate_inv wn=1.0 wp=2.0
xsel3 dec_n3 csel3 vdd vss gate_inv wn=1.0 wp=2.0

* read mux selects, 8 PMOS gates of 1 um and wire, about 25 fF
xseln0 csel0 csel_n0 vdd vss gate_inv wn=1.0 wp=2.0
xseln1 csel1 csel_n1 vdd vss gate_inv wn=1.0 wp=2.0
xseln2 csel2 csel_n2 vdd vss gate_inv wn=1.0 wp=2.0
xseln3 csel3 csel_n3 vdd vss gate_inv wn=1.0 wp=2.0

* write word line gating, two stages after wl_en like the row decoder
xgate0 csel0 wl_en wwl_n0 vdd vss gate_nand2 wn=1.5 wp=1.5
xgate1 csel1 wl_en wwl_n1 vdd vss gate_nand2 wn=1.5 wp=1.5
xgate2 csel2 wl_en wwl_n2 vdd vss gate_nand2 wn=1.5 wp=1.5
xgate3 csel3 wl_en wwl_n3 vdd vss gate_nand2 wn=1.5 wp=1.5

* WWL drivers, 64 cells' WWL gates and wire, about 160 fF
xdrv0 wwl_n0 wwl0 vdd vss gate_inv wn=2.0 wp=4.0
xdrv1 wwl_n1 wwl1 vdd vss gate_inv wn=2.0 wp=4.0
xdrv2 wwl_n2 wwl2 vdd vss gate_inv wn=2.0 wp=4.0
xdrv3 wwl_n3 wwl3 vdd vss gate_inv wn=2.0 wp=4.0
.ends
