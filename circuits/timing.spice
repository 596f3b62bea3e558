* Timing, registers and phase logic

* Inverter
.subckt timing_inv a y vdd vss wn=0.5 wp=1.0
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Two-input NAND
.subckt timing_nand2 a b y vdd vss wn=1.0 wp=1.0
xna y  a m   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*(wn+0.29)} ps={2*(wn+0.15)}
xnb m  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={2*(wn+0.15)} ps={2*(wn+0.29)}
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Three-input NAND
.subckt timing_nand3 a b c y vdd vss wn=1.0 wp=1.0
xna y  a m1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*(wn+0.29)} ps={2*(wn+0.15)}
xnb m1 b m2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={2*(wn+0.15)} ps={2*(wn+0.15)}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={2*(wn+0.15)} ps={2*(wn+0.29)}
xpa y  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y  b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc y  c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* Two-input NOR
.subckt timing_nor2 a b y vdd vss wn=0.5 wp=2.0
xna y  a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y  b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa m  a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={2*(wp+0.15)} ps={2*(wp+0.29)}
xpb y  b m   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*(wp+0.29)} ps={2*(wp+0.15)}
.ends

* Transmission gate, on while en is high
.subckt timing_tg a y en enb vdd vss
xn y en  a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp y enb a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* Rising-edge master-slave register
.subckt timing_dff d q clk clkn vdd vss
* master, open while clk is low
xmi d  ma clkn clk vdd vss timing_tg
xmf mf ma clk clkn vdd vss timing_tg
xma ma mb vdd vss timing_inv wn=0.42 wp=0.84
xmb mb mf vdd vss timing_inv wn=0.42 wp=0.42

* slave, open while clk is high
xsi mb sa clk clkn vdd vss timing_tg
xsf sf sa clkn clk vdd vss timing_tg
* output drives up to 8 um of gate and 60 um of wire
xsa sa q  vdd vss timing_inv wn=1.0 wp=2.0
xsb q  sf vdd vss timing_inv wn=0.42 wp=0.42
.ends

* Replica of a register output falling, a row address complement and a predecode line rising
.subckt timing_replica_decode clk clkn ready vdd vss
* slave stage as in a register, fed with a high level while clk is high
xsi vdd sa clk clkn vdd vss timing_tg
xsf vss sa clkn clk vdd vss timing_tg
xsa sa q vdd vss timing_inv wn=1.0 wp=2.0

* the address line's own load, two NAND2 inputs and 20 um of wire
xqn vss q vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cq q vss 3f

* complement, as in the predecoder, with its second NAND2 input
xc q qn vdd vss timing_inv wn=0.5 wp=1.0
xcn vss qn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp vdd qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predecode gate and line driver
xg qn vdd pn vdd vss timing_nand2 wn=1.0 wp=1.0
xd pn ready vdd vss timing_inv wn=1.5 wp=3.0

* predecode line load, 8 NAND3 inputs and 48 um of wire
xln vss ready vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp vdd ready vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cl ready vss 7.2f
.ends

* Replica of an enable line, a row driver and a loaded read word line
.subckt timing_replica_row en rwl vdd vss
* enable line load, 16 NAND3 inputs and 48 um of wire
xen vss en vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xep vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
ce en vss 7.2f

* row gate and driver as in the row decoder
xg en vdd vdd rn vdd vss timing_nand3 wn=1.0 wp=1.0
xd rn rwl vdd vss timing_inv wn=1.5 wp=3.0

* word line load, 32 read-stack gates of 0.5/0.15 and 64 um of wire
xwn vss rwl vss vss sky130_fd_pr__nfet_01v8 w=16.0 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
cw rwl vss 9.6f
.ends

.subckt timing clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we access_en cal_mode
+ ra0 ra1 ra2 ra3 ca0 ca1 din_q0 din_q1 din_q2 din_q3 pre_n wl_en rwl_en wen sae round_en vdd vss
* clock buffer
xck0 clk  ck0  vdd vss timing_inv wn=1.0 wp=2.0
xck1 ck0  clkb vdd vss timing_inv wn=3.0 wp=6.0
xck2 clkb clkn vdd vss timing_inv wn=3.0 wp=6.0

* address registers, row then column
xra0 addr2 ra0 clkb clkn vdd vss timing_dff
xra1 addr3 ra1 clkb clkn vdd vss timing_dff
xra2 addr4 ra2 clkb clkn vdd vss timing_dff
xra3 addr5 ra3 clkb clkn vdd vss timing_dff
xca0 addr0 ca0 clkb clkn vdd vss timing_dff
xca1 addr1 ca1 clkb clkn vdd vss timing_dff

* data registers
xdq0 din0 din_q0 clkb clkn vdd vss timing_dff
xdq1 din1 din_q1 clkb clkn vdd vss timing_dff
xdq2 din2 din_q2 clkb clkn vdd vss timing_dff
xdq3 din3 din_q3 clkb clkn vdd vss timing_dff

* control registers
xweq we        we_q     clkb clkn vdd vss timing_dff
xacq access_en round_en clkb clkn vdd vss timing_dff
xcaq cal_mode  cal_q    clkb clkn vdd vss timing_dff

* cycle type
xncal cal_q ncal vdd vss timing_inv wn=0.5 wp=1.0
xnwe  we_q  nwe  vdd vss timing_inv wn=0.5 wp=1.0
xpch  round_en ncal pchoff_n vdd vss timing_nand2
xrdg  round_en ncal nwe  read_n  vdd vss timing_nand3
xrd   read_n  read  vdd vss timing_inv wn=0.5 wp=1.0
xwrg  round_en ncal we_q write_n vdd vss timing_nand3
xwr   write_n write vdd vss timing_inv wn=0.5 wp=1.0
xsng  round_en nwe sense_x vdd vss timing_nand2
xsn   sense_x ncal sense vdd vss timing_nand2

* decode-ready replica, then two guard stages
xrep  clkb clkn ready vdd vss timing_replica_decode
xgd0  ready   ready_n vdd vss timing_inv wn=0.5 wp=1.0
xgd1  ready_n ready_d vdd vss timing_inv wn=0.5 wp=1.0

* word line phase, from decode ready to the falling clock edge
xphg  ready_d clkb phase_n vdd vss timing_nand2
xph   phase_n phase vdd vss timing_inv wn=1.0 wp=2.0

* precharge off from decode ready until after the word lines have fallen
* pre_n rises from ready_n, three stages after the mode registers settle, so it never glitches
xpcg  ready_n pchoff_n pre_x vdd vss timing_nor2 wn=0.5 wp=2.0
xpc0  pre_x pre_y vdd vss timing_inv wn=1.0 wp=2.0
* 16 precharge units (72 um of PMOS gate) and 60 um of wire
xpc1  pre_y pre_n vdd vss timing_inv wn=4.0 wp=8.0

* write enables
xwlg  phase write wl_gate vdd vss timing_nand2
* 16 row gates, 4 column gates and wire
xwl   wl_gate wl_en vdd vss timing_inv wn=2.0 wp=4.0
* 4 write drivers, 8 um of NMOS gate
xwen  wl_gate wen vdd vss timing_inv wn=1.5 wp=3.0

* read enable
xrwlg phase read rwl_gate vdd vss timing_nand2
xrwl  rwl_gate rwl_en vdd vss timing_inv wn=2.0 wp=4.0

* sense replica, a copy of the read enable, row driver and word line
xrpg  phase sense rep_gate vdd vss timing_nand2
xrpe  rep_gate rep_en vdd vss timing_inv wn=2.0 wp=4.0
xrpr  rep_en rep_rwl vdd vss timing_replica_row

* margin for bitline development and the read mux
xsd0  rep_rwl sd0 vdd vss timing_inv wn=0.5 wp=1.0
xsd1  sd0     sd1 vdd vss timing_inv wn=0.5 wp=1.0
xsd2  sd1     sd2 vdd vss timing_inv wn=0.5 wp=1.0
xsd3  sd2     sd3 vdd vss timing_inv wn=0.5 wp=1.0

* sense enable ends at the falling clock edge
xsag  sd3 clkb sae_gate vdd vss timing_nand2
* 4 amplifiers, 12 um of NMOS tail and 16 um of PMOS precharge gate
xsae  sae_gate sae vdd vss timing_inv wn=3.0 wp=6.0
.ends
