* WWL12T bit cell

.subckt bitcell wbl wblb rbl rblb wl wwl rwl vdd vss
* latch, pull-ups long and weak so two series write devices win at sf_cold
xpul q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpur qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdl q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdr qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* write paths, wbl to WL device to n to WWL device to q
* n and nb are 0.21 um of uncontacted diffusion between the two gates, split between the devices
xwll  wbl  wl  n  vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.063 pd=1.78 ps=0.81
xwwll n    wwl q  vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.81 ps=1.78
xwlr  wblb wl  nb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.063 pd=1.78 ps=0.81
xwwlr nb   wwl qb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.063 as=0.174 pd=0.81 ps=1.78

* read stacks, data device gated by the opposite storage node
* rbl falls when q = 0 and rblb falls when q = 1
xrwll  rbl   rwl readl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0525 pd=1.58 ps=0.71
xreadl readl qb  vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.0525 as=0.145 pd=0.71 ps=1.58
xrwlr  rblb  rwl readr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.0525 pd=1.58 ps=0.71
xreadr readr q   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.0525 as=0.145 pd=0.71 ps=1.58
.ends
