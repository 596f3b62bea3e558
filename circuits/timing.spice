* Timing, registers and phase logic

* Rising-edge master-slave register
.subckt timing_dff d q clk clkn vdd vss
* master, open while clk is low
xmi d  ma clkn clk vdd vss gate_tg
xmf mf ma clk clkn vdd vss gate_tg
xma ma mb vdd vss gate_inv wn=0.42 wp=0.84
xmb mb mf vdd vss gate_inv wn=0.42 wp=0.42

* slave, open while clk is high
xsi mb sa clk clkn vdd vss gate_tg
xsf sf sa clkn clk vdd vss gate_tg
* output drives up to 8 um of gate and 60 um of wire
xsa sa q  vdd vss gate_inv wn=1.0 wp=2.0
xsb q  sf vdd vss gate_inv wn=0.42 wp=0.42
.ends

* Replica of a register output falling, a row address complement and a predecode line rising
.subckt timing_replica_decode clk clkn ready vdd vss
* slave stage as in a register, fed with a high level while clk is high
xsi vdd sa clk clkn vdd vss gate_tg
xsf vss sa clkn clk vdd vss gate_tg
xsa sa q vdd vss gate_inv wn=1.0 wp=2.0

* the address line's own load, two NAND2 inputs and 20 um of wire
xqn vss q vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cq q vss 3f

* complement, as in the predecoder, with its second NAND2 input
xc q qn vdd vss gate_inv wn=0.5 wp=1.0
xcn vss qn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp vdd qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predecode gate and line driver
xg qn vdd pn vdd vss gate_nand2 wn=1.0 wp=1.0
xd pn ready vdd vss gate_inv wn=1.5 wp=3.0

* predecode line load, 8 NAND3 inputs and 48 um of wire
xln vss ready vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp vdd ready vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cl ready vss 7.2f
.ends

* Replica of an enable line, a row driver and a loaded word line
.subckt timing_replica_row en line vdd vss
* enable line load as on wl_en, 16 NAND3 and 4 column-decoder NAND2 inputs and 48 um of wire
xen vss en vss vss sky130_fd_pr__nfet_01v8 w=22.0 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
xep vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=22.0 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
ce en vss 7.2f

* row gate and driver as in the row decoder, enable on the bottom input
xg vdd vdd en rn vdd vss gate_nand3 wn=1.0 wp=1.0
xd rn line vdd vss gate_inv wn=1.5 wp=3.0

* the heavier WL load, 32 write-path gates of 0.6/0.15 and 64 um of wire, so the replica
* ends no earlier than either word line
xwn vss line vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 ad=5.57 as=5.57 pd=39.0 ps=39.0
cw line vss 9.6f
.ends

.subckt timing clk addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 we access_en cal_mode
+ ra0 ra1 ra2 ra3 ca0 ca1 din_q0 din_q1 din_q2 din_q3 pre_n wl_en rwl_en wen sae round_en vdd vss
* clock buffer
xck0 clk  ck0  vdd vss gate_inv wn=1.0 wp=2.0
xck1 ck0  clkb vdd vss gate_inv wn=3.0 wp=6.0
xck2 clkb clkn vdd vss gate_inv wn=3.0 wp=6.0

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
xncal cal_q ncal vdd vss gate_inv wn=0.5 wp=1.0
xnwe  we_q  nwe  vdd vss gate_inv wn=0.5 wp=1.0
xacg  round_en ncal access_n vdd vss gate_nand2
xac   access_n access vdd vss gate_inv wn=0.5 wp=1.0
xrdg  round_en ncal nwe  read_n  vdd vss gate_nand3
xrd   read_n  read  vdd vss gate_inv wn=0.5 wp=1.0
xwrg  round_en ncal we_q write_n vdd vss gate_nand3
xwr   write_n write vdd vss gate_inv wn=0.5 wp=1.0

* decode-ready replica
xrep  clkb clkn ready vdd vss timing_replica_decode
xrdn  ready ready_n vdd vss gate_inv wn=0.5 wp=1.0

* Hold precharge off from decode ready until three stages after the replica word line has
* fallen. Ending it from the falling clock edge alone let pre_n fall before WL in a write.
xpoh  ready_n hold_n pre_hold vdd vss gate_nand2
xpcg  pre_hold access pre_y vdd vss gate_nand2 wn=2.0 wp=2.0
* 16 precharge units (72 um of PMOS gate) and 60 um of wire
xpc   pre_y pre_n vdd vss gate_inv wn=4.0 wp=8.0

* Start the word line phase only once pre_n is seen high, so no corner can overlap precharge
* and a rising word line. A calibration cycle keeps precharge on and skips the wait.
xpsn  pre_n pre_low vdd vss gate_inv wn=0.5 wp=1.0
xpok  pre_low ncal pre_ok vdd vss gate_nand2
xphg  pre_ok ready clkb phase_n vdd vss gate_nand3
xph   phase_n phase vdd vss gate_inv wn=1.0 wp=2.0

* write enables
xwlg  phase write wl_gate vdd vss gate_nand2
* 16 row gates, 4 column gates and wire
xwl   wl_gate wl_en vdd vss gate_inv wn=2.0 wp=4.0
* 4 write drivers, 8 um of NMOS gate
xwen  wl_gate wen vdd vss gate_inv wn=1.5 wp=3.0

* read enable
xrwlg phase read rwl_gate vdd vss gate_nand2
xrwl  rwl_gate rwl_en vdd vss gate_inv wn=2.0 wp=4.0

* replica of an enable gate, row driver and word line, fired in every access and calibration cycle
xrpg  phase vdd rep_gate vdd vss gate_nand2
xrpe  rep_gate rep_en vdd vss gate_inv wn=2.0 wp=4.0
xrpr  rep_en rep_rwl vdd vss timing_replica_row

* margin for bitline development and the read mux
xsd0  rep_rwl sd0 vdd vss gate_inv wn=0.5 wp=1.0
xsd1  sd0     sd1 vdd vss gate_inv wn=1.0 wp=2.0
xsd2  sd1     hold_n vdd vss gate_inv wn=0.5 wp=1.0

* Reads take SAE six stages later than calibration, so the bitline differential has reached
* the amplifiers' held inputs through the mux and isolation pfets. Calibration keeps its
* decision window.
xsd3  sd1 sd3 vdd vss gate_inv wn=0.5 wp=1.0
xsd4  sd3 sd4 vdd vss gate_inv wn=0.5 wp=1.0
xsd5  sd4 sd5 vdd vss gate_inv wn=0.5 wp=1.0
xsd6  sd5 sd6 vdd vss gate_inv wn=0.5 wp=1.0
xsd7  sd6 sd7 vdd vss gate_inv wn=0.5 wp=1.0
xsd8  sd7 sd_read vdd vss gate_inv wn=0.5 wp=1.0

* sense enable in reads and calibration only, ends at the falling clock edge
xsrg  sd_read clkb read  read_sense_n vdd vss gate_nand3 wn=3.0 wp=3.0
xscg  sd1     clkb cal_q cal_sense_n  vdd vss gate_nand3 wn=3.0 wp=3.0
* 4 amplifiers, 12 um of NMOS tail, 16 um of PMOS precharge gate and 16 um of isolation pfet
xsae  read_sense_n cal_sense_n sae vdd vss gate_nand2 wn=4.0 wp=6.0
.ends
