* Bit-cell array, half of the rows, typed out by scripts/array.py

* Built as two halves of 8 rows (86 ports each). Inside another subcircuit, ngspice leaves
* an instance's 100th and later nodes unconnected when their name is also a parameter's,
* and a 16-row array would have had vdd as its 101st port.
.subckt array_half wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14
+ wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13
+ wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14
+ rbl15 rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13
+ rblb14 rblb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 wwl0 wwl1
+ wwl2 wwl3 vdd vss

* cells, bit b of word w in column 4b + w
xr0c0 wbl0 wblb0 rbl0 rblb0 wl0 wwl0 rwl0 vdd vss bitcell
xr0c1 wbl1 wblb1 rbl1 rblb1 wl0 wwl1 rwl0 vdd vss bitcell
xr0c2 wbl2 wblb2 rbl2 rblb2 wl0 wwl2 rwl0 vdd vss bitcell
xr0c3 wbl3 wblb3 rbl3 rblb3 wl0 wwl3 rwl0 vdd vss bitcell
xr0c4 wbl4 wblb4 rbl4 rblb4 wl0 wwl0 rwl0 vdd vss bitcell
xr0c5 wbl5 wblb5 rbl5 rblb5 wl0 wwl1 rwl0 vdd vss bitcell
xr0c6 wbl6 wblb6 rbl6 rblb6 wl0 wwl2 rwl0 vdd vss bitcell
xr0c7 wbl7 wblb7 rbl7 rblb7 wl0 wwl3 rwl0 vdd vss bitcell
xr0c8 wbl8 wblb8 rbl8 rblb8 wl0 wwl0 rwl0 vdd vss bitcell
xr0c9 wbl9 wblb9 rbl9 rblb9 wl0 wwl1 rwl0 vdd vss bitcell
xr0c10 wbl10 wblb10 rbl10 rblb10 wl0 wwl2 rwl0 vdd vss bitcell
xr0c11 wbl11 wblb11 rbl11 rblb11 wl0 wwl3 rwl0 vdd vss bitcell
xr0c12 wbl12 wblb12 rbl12 rblb12 wl0 wwl0 rwl0 vdd vss bitcell
xr0c13 wbl13 wblb13 rbl13 rblb13 wl0 wwl1 rwl0 vdd vss bitcell
xr0c14 wbl14 wblb14 rbl14 rblb14 wl0 wwl2 rwl0 vdd vss bitcell
xr0c15 wbl15 wblb15 rbl15 rblb15 wl0 wwl3 rwl0 vdd vss bitcell
xr1c0 wbl0 wblb0 rbl0 rblb0 wl1 wwl0 rwl1 vdd vss bitcell
xr1c1 wbl1 wblb1 rbl1 rblb1 wl1 wwl1 rwl1 vdd vss bitcell
xr1c2 wbl2 wblb2 rbl2 rblb2 wl1 wwl2 rwl1 vdd vss bitcell
xr1c3 wbl3 wblb3 rbl3 rblb3 wl1 wwl3 rwl1 vdd vss bitcell
xr1c4 wbl4 wblb4 rbl4 rblb4 wl1 wwl0 rwl1 vdd vss bitcell
xr1c5 wbl5 wblb5 rbl5 rblb5 wl1 wwl1 rwl1 vdd vss bitcell
xr1c6 wbl6 wblb6 rbl6 rblb6 wl1 wwl2 rwl1 vdd vss bitcell
xr1c7 wbl7 wblb7 rbl7 rblb7 wl1 wwl3 rwl1 vdd vss bitcell
xr1c8 wbl8 wblb8 rbl8 rblb8 wl1 wwl0 rwl1 vdd vss bitcell
xr1c9 wbl9 wblb9 rbl9 rblb9 wl1 wwl1 rwl1 vdd vss bitcell
xr1c10 wbl10 wblb10 rbl10 rblb10 wl1 wwl2 rwl1 vdd vss bitcell
xr1c11 wbl11 wblb11 rbl11 rblb11 wl1 wwl3 rwl1 vdd vss bitcell
xr1c12 wbl12 wblb12 rbl12 rblb12 wl1 wwl0 rwl1 vdd vss bitcell
xr1c13 wbl13 wblb13 rbl13 rblb13 wl1 wwl1 rwl1 vdd vss bitcell
xr1c14 wbl14 wblb14 rbl14 rblb14 wl1 wwl2 rwl1 vdd vss bitcell
xr1c15 wbl15 wblb15 rbl15 rblb15 wl1 wwl3 rwl1 vdd vss bitcell
xr2c0 wbl0 wblb0 rbl0 rblb0 wl2 wwl0 rwl2 vdd vss bitcell
xr2c1 wbl1 wblb1 rbl1 rblb1 wl2 wwl1 rwl2 vdd vss bitcell
xr2c2 wbl2 wblb2 rbl2 rblb2 wl2 wwl2 rwl2 vdd vss bitcell
xr2c3 wbl3 wblb3 rbl3 rblb3 wl2 wwl3 rwl2 vdd vss bitcell
xr2c4 wbl4 wblb4 rbl4 rblb4 wl2 wwl0 rwl2 vdd vss bitcell
xr2c5 wbl5 wblb5 rbl5 rblb5 wl2 wwl1 rwl2 vdd vss bitcell
xr2c6 wbl6 wblb6 rbl6 rblb6 wl2 wwl2 rwl2 vdd vss bitcell
xr2c7 wbl7 wblb7 rbl7 rblb7 wl2 wwl3 rwl2 vdd vss bitcell
xr2c8 wbl8 wblb8 rbl8 rblb8 wl2 wwl0 rwl2 vdd vss bitcell
xr2c9 wbl9 wblb9 rbl9 rblb9 wl2 wwl1 rwl2 vdd vss bitcell
xr2c10 wbl10 wblb10 rbl10 rblb10 wl2 wwl2 rwl2 vdd vss bitcell
xr2c11 wbl11 wblb11 rbl11 rblb11 wl2 wwl3 rwl2 vdd vss bitcell
xr2c12 wbl12 wblb12 rbl12 rblb12 wl2 wwl0 rwl2 vdd vss bitcell
xr2c13 wbl13 wblb13 rbl13 rblb13 wl2 wwl1 rwl2 vdd vss bitcell
xr2c14 wbl14 wblb14 rbl14 rblb14 wl2 wwl2 rwl2 vdd vss bitcell
xr2c15 wbl15 wblb15 rbl15 rblb15 wl2 wwl3 rwl2 vdd vss bitcell
xr3c0 wbl0 wblb0 rbl0 rblb0 wl3 wwl0 rwl3 vdd vss bitcell
xr3c1 wbl1 wblb1 rbl1 rblb1 wl3 wwl1 rwl3 vdd vss bitcell
xr3c2 wbl2 wblb2 rbl2 rblb2 wl3 wwl2 rwl3 vdd vss bitcell
xr3c3 wbl3 wblb3 rbl3 rblb3 wl3 wwl3 rwl3 vdd vss bitcell
xr3c4 wbl4 wblb4 rbl4 rblb4 wl3 wwl0 rwl3 vdd vss bitcell
xr3c5 wbl5 wblb5 rbl5 rblb5 wl3 wwl1 rwl3 vdd vss bitcell
xr3c6 wbl6 wblb6 rbl6 rblb6 wl3 wwl2 rwl3 vdd vss bitcell
xr3c7 wbl7 wblb7 rbl7 rblb7 wl3 wwl3 rwl3 vdd vss bitcell
xr3c8 wbl8 wblb8 rbl8 rblb8 wl3 wwl0 rwl3 vdd vss bitcell
xr3c9 wbl9 wblb9 rbl9 rblb9 wl3 wwl1 rwl3 vdd vss bitcell
xr3c10 wbl10 wblb10 rbl10 rblb10 wl3 wwl2 rwl3 vdd vss bitcell
xr3c11 wbl11 wblb11 rbl11 rblb11 wl3 wwl3 rwl3 vdd vss bitcell
xr3c12 wbl12 wblb12 rbl12 rblb12 wl3 wwl0 rwl3 vdd vss bitcell
xr3c13 wbl13 wblb13 rbl13 rblb13 wl3 wwl1 rwl3 vdd vss bitcell
xr3c14 wbl14 wblb14 rbl14 rblb14 wl3 wwl2 rwl3 vdd vss bitcell
xr3c15 wbl15 wblb15 rbl15 rblb15 wl3 wwl3 rwl3 vdd vss bitcell
xr4c0 wbl0 wblb0 rbl0 rblb0 wl4 wwl0 rwl4 vdd vss bitcell
xr4c1 wbl1 wblb1 rbl1 rblb1 wl4 wwl1 rwl4 vdd vss bitcell
xr4c2 wbl2 wblb2 rbl2 rblb2 wl4 wwl2 rwl4 vdd vss bitcell
xr4c3 wbl3 wblb3 rbl3 rblb3 wl4 wwl3 rwl4 vdd vss bitcell
xr4c4 wbl4 wblb4 rbl4 rblb4 wl4 wwl0 rwl4 vdd vss bitcell
xr4c5 wbl5 wblb5 rbl5 rblb5 wl4 wwl1 rwl4 vdd vss bitcell
xr4c6 wbl6 wblb6 rbl6 rblb6 wl4 wwl2 rwl4 vdd vss bitcell
xr4c7 wbl7 wblb7 rbl7 rblb7 wl4 wwl3 rwl4 vdd vss bitcell
xr4c8 wbl8 wblb8 rbl8 rblb8 wl4 wwl0 rwl4 vdd vss bitcell
xr4c9 wbl9 wblb9 rbl9 rblb9 wl4 wwl1 rwl4 vdd vss bitcell
xr4c10 wbl10 wblb10 rbl10 rblb10 wl4 wwl2 rwl4 vdd vss bitcell
xr4c11 wbl11 wblb11 rbl11 rblb11 wl4 wwl3 rwl4 vdd vss bitcell
xr4c12 wbl12 wblb12 rbl12 rblb12 wl4 wwl0 rwl4 vdd vss bitcell
xr4c13 wbl13 wblb13 rbl13 rblb13 wl4 wwl1 rwl4 vdd vss bitcell
xr4c14 wbl14 wblb14 rbl14 rblb14 wl4 wwl2 rwl4 vdd vss bitcell
xr4c15 wbl15 wblb15 rbl15 rblb15 wl4 wwl3 rwl4 vdd vss bitcell
xr5c0 wbl0 wblb0 rbl0 rblb0 wl5 wwl0 rwl5 vdd vss bitcell
xr5c1 wbl1 wblb1 rbl1 rblb1 wl5 wwl1 rwl5 vdd vss bitcell
xr5c2 wbl2 wblb2 rbl2 rblb2 wl5 wwl2 rwl5 vdd vss bitcell
xr5c3 wbl3 wblb3 rbl3 rblb3 wl5 wwl3 rwl5 vdd vss bitcell
xr5c4 wbl4 wblb4 rbl4 rblb4 wl5 wwl0 rwl5 vdd vss bitcell
xr5c5 wbl5 wblb5 rbl5 rblb5 wl5 wwl1 rwl5 vdd vss bitcell
xr5c6 wbl6 wblb6 rbl6 rblb6 wl5 wwl2 rwl5 vdd vss bitcell
xr5c7 wbl7 wblb7 rbl7 rblb7 wl5 wwl3 rwl5 vdd vss bitcell
xr5c8 wbl8 wblb8 rbl8 rblb8 wl5 wwl0 rwl5 vdd vss bitcell
xr5c9 wbl9 wblb9 rbl9 rblb9 wl5 wwl1 rwl5 vdd vss bitcell
xr5c10 wbl10 wblb10 rbl10 rblb10 wl5 wwl2 rwl5 vdd vss bitcell
xr5c11 wbl11 wblb11 rbl11 rblb11 wl5 wwl3 rwl5 vdd vss bitcell
xr5c12 wbl12 wblb12 rbl12 rblb12 wl5 wwl0 rwl5 vdd vss bitcell
xr5c13 wbl13 wblb13 rbl13 rblb13 wl5 wwl1 rwl5 vdd vss bitcell
xr5c14 wbl14 wblb14 rbl14 rblb14 wl5 wwl2 rwl5 vdd vss bitcell
xr5c15 wbl15 wblb15 rbl15 rblb15 wl5 wwl3 rwl5 vdd vss bitcell
xr6c0 wbl0 wblb0 rbl0 rblb0 wl6 wwl0 rwl6 vdd vss bitcell
xr6c1 wbl1 wblb1 rbl1 rblb1 wl6 wwl1 rwl6 vdd vss bitcell
xr6c2 wbl2 wblb2 rbl2 rblb2 wl6 wwl2 rwl6 vdd vss bitcell
xr6c3 wbl3 wblb3 rbl3 rblb3 wl6 wwl3 rwl6 vdd vss bitcell
xr6c4 wbl4 wblb4 rbl4 rblb4 wl6 wwl0 rwl6 vdd vss bitcell
xr6c5 wbl5 wblb5 rbl5 rblb5 wl6 wwl1 rwl6 vdd vss bitcell
xr6c6 wbl6 wblb6 rbl6 rblb6 wl6 wwl2 rwl6 vdd vss bitcell
xr6c7 wbl7 wblb7 rbl7 rblb7 wl6 wwl3 rwl6 vdd vss bitcell
xr6c8 wbl8 wblb8 rbl8 rblb8 wl6 wwl0 rwl6 vdd vss bitcell
xr6c9 wbl9 wblb9 rbl9 rblb9 wl6 wwl1 rwl6 vdd vss bitcell
xr6c10 wbl10 wblb10 rbl10 rblb10 wl6 wwl2 rwl6 vdd vss bitcell
xr6c11 wbl11 wblb11 rbl11 rblb11 wl6 wwl3 rwl6 vdd vss bitcell
xr6c12 wbl12 wblb12 rbl12 rblb12 wl6 wwl0 rwl6 vdd vss bitcell
xr6c13 wbl13 wblb13 rbl13 rblb13 wl6 wwl1 rwl6 vdd vss bitcell
xr6c14 wbl14 wblb14 rbl14 rblb14 wl6 wwl2 rwl6 vdd vss bitcell
xr6c15 wbl15 wblb15 rbl15 rblb15 wl6 wwl3 rwl6 vdd vss bitcell
xr7c0 wbl0 wblb0 rbl0 rblb0 wl7 wwl0 rwl7 vdd vss bitcell
xr7c1 wbl1 wblb1 rbl1 rblb1 wl7 wwl1 rwl7 vdd vss bitcell
xr7c2 wbl2 wblb2 rbl2 rblb2 wl7 wwl2 rwl7 vdd vss bitcell
xr7c3 wbl3 wblb3 rbl3 rblb3 wl7 wwl3 rwl7 vdd vss bitcell
xr7c4 wbl4 wblb4 rbl4 rblb4 wl7 wwl0 rwl7 vdd vss bitcell
xr7c5 wbl5 wblb5 rbl5 rblb5 wl7 wwl1 rwl7 vdd vss bitcell
xr7c6 wbl6 wblb6 rbl6 rblb6 wl7 wwl2 rwl7 vdd vss bitcell
xr7c7 wbl7 wblb7 rbl7 rblb7 wl7 wwl3 rwl7 vdd vss bitcell
xr7c8 wbl8 wblb8 rbl8 rblb8 wl7 wwl0 rwl7 vdd vss bitcell
xr7c9 wbl9 wblb9 rbl9 rblb9 wl7 wwl1 rwl7 vdd vss bitcell
xr7c10 wbl10 wblb10 rbl10 rblb10 wl7 wwl2 rwl7 vdd vss bitcell
xr7c11 wbl11 wblb11 rbl11 rblb11 wl7 wwl3 rwl7 vdd vss bitcell
xr7c12 wbl12 wblb12 rbl12 rblb12 wl7 wwl0 rwl7 vdd vss bitcell
xr7c13 wbl13 wblb13 rbl13 rblb13 wl7 wwl1 rwl7 vdd vss bitcell
xr7c14 wbl14 wblb14 rbl14 rblb14 wl7 wwl2 rwl7 vdd vss bitcell
xr7c15 wbl15 wblb15 rbl15 rblb15 wl7 wwl3 rwl7 vdd vss bitcell

* bitline wires, 24 um each
cw_wbl0 wbl0 vss 3.60f
cw_wbl1 wbl1 vss 3.60f
cw_wbl2 wbl2 vss 3.60f
cw_wbl3 wbl3 vss 3.60f
cw_wbl4 wbl4 vss 3.60f
cw_wbl5 wbl5 vss 3.60f
cw_wbl6 wbl6 vss 3.60f
cw_wbl7 wbl7 vss 3.60f
cw_wbl8 wbl8 vss 3.60f
cw_wbl9 wbl9 vss 3.60f
cw_wbl10 wbl10 vss 3.60f
cw_wbl11 wbl11 vss 3.60f
cw_wbl12 wbl12 vss 3.60f
cw_wbl13 wbl13 vss 3.60f
cw_wbl14 wbl14 vss 3.60f
cw_wbl15 wbl15 vss 3.60f
cw_wblb0 wblb0 vss 3.60f
cw_wblb1 wblb1 vss 3.60f
cw_wblb2 wblb2 vss 3.60f
cw_wblb3 wblb3 vss 3.60f
cw_wblb4 wblb4 vss 3.60f
cw_wblb5 wblb5 vss 3.60f
cw_wblb6 wblb6 vss 3.60f
cw_wblb7 wblb7 vss 3.60f
cw_wblb8 wblb8 vss 3.60f
cw_wblb9 wblb9 vss 3.60f
cw_wblb10 wblb10 vss 3.60f
cw_wblb11 wblb11 vss 3.60f
cw_wblb12 wblb12 vss 3.60f
cw_wblb13 wblb13 vss 3.60f
cw_wblb14 wblb14 vss 3.60f
cw_wblb15 wblb15 vss 3.60f
cw_rbl0 rbl0 vss 3.60f
cw_rbl1 rbl1 vss 3.60f
cw_rbl2 rbl2 vss 3.60f
cw_rbl3 rbl3 vss 3.60f
cw_rbl4 rbl4 vss 3.60f
cw_rbl5 rbl5 vss 3.60f
cw_rbl6 rbl6 vss 3.60f
cw_rbl7 rbl7 vss 3.60f
cw_rbl8 rbl8 vss 3.60f
cw_rbl9 rbl9 vss 3.60f
cw_rbl10 rbl10 vss 3.60f
cw_rbl11 rbl11 vss 3.60f
cw_rbl12 rbl12 vss 3.60f
cw_rbl13 rbl13 vss 3.60f
cw_rbl14 rbl14 vss 3.60f
cw_rbl15 rbl15 vss 3.60f
cw_rblb0 rblb0 vss 3.60f
cw_rblb1 rblb1 vss 3.60f
cw_rblb2 rblb2 vss 3.60f
cw_rblb3 rblb3 vss 3.60f
cw_rblb4 rblb4 vss 3.60f
cw_rblb5 rblb5 vss 3.60f
cw_rblb6 rblb6 vss 3.60f
cw_rblb7 rblb7 vss 3.60f
cw_rblb8 rblb8 vss 3.60f
cw_rblb9 rblb9 vss 3.60f
cw_rblb10 rblb10 vss 3.60f
cw_rblb11 rblb11 vss 3.60f
cw_rblb12 rblb12 vss 3.60f
cw_rblb13 rblb13 vss 3.60f
cw_rblb14 rblb14 vss 3.60f
cw_rblb15 rblb15 vss 3.60f

* word line wires, 64 um each
cw_wl0 wl0 vss 9.60f
cw_wl1 wl1 vss 9.60f
cw_wl2 wl2 vss 9.60f
cw_wl3 wl3 vss 9.60f
cw_wl4 wl4 vss 9.60f
cw_wl5 wl5 vss 9.60f
cw_wl6 wl6 vss 9.60f
cw_wl7 wl7 vss 9.60f
cw_rwl0 rwl0 vss 9.60f
cw_rwl1 rwl1 vss 9.60f
cw_rwl2 rwl2 vss 9.60f
cw_rwl3 rwl3 vss 9.60f
cw_rwl4 rwl4 vss 9.60f
cw_rwl5 rwl5 vss 9.60f
cw_rwl6 rwl6 vss 9.60f
cw_rwl7 rwl7 vss 9.60f

* write word line wires, 120 um each
cw_wwl0 wwl0 vss 18.00f
cw_wwl1 wwl1 vss 18.00f
cw_wwl2 wwl2 vss 18.00f
cw_wwl3 wwl3 vss 18.00f
.ends
