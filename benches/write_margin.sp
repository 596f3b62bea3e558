* Write margin of the bit cell

.control
set num_threads=1
.endc

* The cell starts at q=1 from a full-level write, then each trial writes q=0 with WL and WWL
* held together at vdd less its drop. Trials are 20 mV apart, so the figure has that resolution
* and saturates at 1380 mV when every trial flips.
.param step=0.02

.subckt write_trial tally pre_n wen_zero wen_one vdd vss params: drop=0
* word lines, full level for the preset write, then the trial level
vwl wl_source vss pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.3n 0 2.4n {vdd-drop} 6.4n {vdd-drop} 6.5n 0)
rwl wl_source wl 200
xcell wbl wblb vdd vdd wl wl vss vdd vss bitcell

* precharge and bitline load, wire plus 15 idle cells' WL-device drains
xprl wbl  pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprr wblb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbl  wbl  vss 15f
cwblb wblb vss 15f

* column pass devices, column selected
xpassl wbl  vdd wd  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpassr wblb vdd wdb vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* write driver, enable in series with data
xenl  wd   wen_zero dl  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21
xdatl dl   vdd      vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.21 as=0.58 pd=2.21 ps=4.58
xenr  wdb  wen_one  dr  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.21 pd=4.58 ps=2.21
xdatr dr   vdd      vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.21 as=0.58 pd=2.21 ps=4.58

* count the trial when q ended below qb
bflag vss tally i=u(v(xcell.qb)-v(xcell.q))
.ends

vdd vdd 0 {vdd}

* precharge off for the preset, on between the writes
vpre pre_source 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0 2.0n 0 2.1n {vdd} 6.7n {vdd} 6.8n 0)
rpre pre_source pre_n 100
vone one_source 0 pwl(0 {vdd} 0.7n {vdd} 0.8n 0)
rone one_source wen_one 100
vzero zero_source 0 pwl(0 0 2.2n 0 2.3n {vdd} 6.6n {vdd} 6.7n 0)
rzero zero_source wen_zero 100

* trials, drop = 20 mV each
xt0 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.00
xt1 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.02
xt2 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.04
xt3 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.06
xt4 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.08
xt5 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.10
xt6 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.12
xt7 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.14
xt8 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.16
xt9 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.18
xt10 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.20
xt11 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.22
xt12 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.24
xt13 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.26
xt14 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.28
xt15 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.30
xt16 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.32
xt17 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.34
xt18 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.36
xt19 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.38
xt20 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.40
xt21 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.42
xt22 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.44
xt23 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.46
xt24 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.48
xt25 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.50
xt26 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.52
xt27 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.54
xt28 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.56
xt29 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.58
xt30 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.60
xt31 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.62
xt32 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.64
xt33 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.66
xt34 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.68
xt35 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.70
xt36 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.72
xt37 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.74
xt38 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.76
xt39 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.78
xt40 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.80
xt41 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.82
xt42 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.84
xt43 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.86
xt44 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.88
xt45 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.90
xt46 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.92
xt47 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.94
xt48 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.96
xt49 tally pre_n wen_zero wen_one vdd 0 write_trial drop=0.98
xt50 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.00
xt51 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.02
xt52 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.04
xt53 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.06
xt54 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.08
xt55 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.10
xt56 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.12
xt57 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.14
xt58 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.16
xt59 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.18
xt60 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.20
xt61 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.22
xt62 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.24
xt63 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.26
xt64 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.28
xt65 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.30
xt66 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.32
xt67 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.34
xt68 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.36
xt69 tally pre_n wen_zero wen_one vdd 0 write_trial drop=1.38

* flips counted as a current into one ohm
rtally tally 0 1
bmargin margin 0 v={1000*step}*(v(tally)-1)

.tran 10p 8n
.meas tran margin_mv find v(margin) at=8n
