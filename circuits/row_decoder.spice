* Row decoder, 16 rows

* One row: WL and RWL drivers
.subckt row_decoder_row pa pb wl_en rwl_en wl rwl vdd vss
* enables on the bottom input, since they arrive last
xwlg  pa pb wl_en  wln  vdd vss gate_nand3 wn=1.0 wp=1.0
xrwlg pa pb rwl_en rwln vdd vss gate_nand3 wn=1.0 wp=1.0

* drivers sized for 32 cell gates and 64 um of word line, about 35 fF
xwld  wln  wl  vdd vss gate_inv wn=1.5 wp=3.0
xrwld rwln rwl vdd vss gate_inv wn=1.5 wp=3.0
.ends

* One 2-to-4 predecoder
.subckt row_decoder_predecoder a0 a1 p0 p1 p2 p3 vdd vss
* complements
xi0 a0 a0n vdd vss gate_inv wn=0.5 wp=1.0
xi1 a1 a1n vdd vss gate_inv wn=0.5 wp=1.0

* decode
xg0 a0n a1n p0n vdd vss gate_nand2 wn=1.0 wp=1.0
xg1 a0  a1n p1n vdd vss gate_nand2 wn=1.0 wp=1.0
xg2 a0n a1  p2n vdd vss gate_nand2 wn=1.0 wp=1.0
xg3 a0  a1  p3n vdd vss gate_nand2 wn=1.0 wp=1.0

* line drivers, 8 NAND3 inputs and 48 um of wire each
xd0 p0n p0 vdd vss gate_inv wn=1.5 wp=3.0
xd1 p1n p1 vdd vss gate_inv wn=1.5 wp=3.0
xd2 p2n p2 vdd vss gate_inv wn=1.5 wp=3.0
xd3 p3n p3 vdd vss gate_inv wn=1.5 wp=3.0

* predecode wire, 48 um at 0.15 fF/um
cw0 p0 vss 7.2f
cw1 p1 vss 7.2f
cw2 p2 vss 7.2f
cw3 p3 vss 7.2f
.ends

.subckt row_decoder ra0 ra1 ra2 ra3 wl_en rwl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss
* predecoders
xpla ra0 ra1 pa0 pa1 pa2 pa3 vdd vss row_decoder_predecoder
xplb ra2 ra3 pb0 pb1 pb2 pb3 vdd vss row_decoder_predecoder

* enable wire, 48 um each
cwen  wl_en  vss 7.2f
crwen rwl_en vss 7.2f

* rows
xr0  pa0 pb0 wl_en rwl_en wl0  rwl0  vdd vss row_decoder_row
xr1  pa1 pb0 wl_en rwl_en wl1  rwl1  vdd vss row_decoder_row
xr2  pa2 pb0 wl_en rwl_en wl2  rwl2  vdd vss row_decoder_row
xr3  pa3 pb0 wl_en rwl_en wl3  rwl3  vdd vss row_decoder_row
xr4  pa0 pb1 wl_en rwl_en wl4  rwl4  vdd vss row_decoder_row
xr5  pa1 pb1 wl_en rwl_en wl5  rwl5  vdd vss row_decoder_row
xr6  pa2 pb1 wl_en rwl_en wl6  rwl6  vdd vss row_decoder_row
xr7  pa3 pb1 wl_en rwl_en wl7  rwl7  vdd vss row_decoder_row
xr8  pa0 pb2 wl_en rwl_en wl8  rwl8  vdd vss row_decoder_row
xr9  pa1 pb2 wl_en rwl_en wl9  rwl9  vdd vss row_decoder_row
xr10 pa2 pb2 wl_en rwl_en wl10 rwl10 vdd vss row_decoder_row
xr11 pa3 pb2 wl_en rwl_en wl11 rwl11 vdd vss row_decoder_row
xr12 pa0 pb3 wl_en rwl_en wl12 rwl12 vdd vss row_decoder_row
xr13 pa1 pb3 wl_en rwl_en wl13 rwl13 vdd vss row_decoder_row
xr14 pa2 pb3 wl_en rwl_en wl14 rwl14 vdd vss row_decoder_row
xr15 pa3 pb3 wl_en rwl_en wl15 rwl15 vdd vss row_decoder_row
.ends
