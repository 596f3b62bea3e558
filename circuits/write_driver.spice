* Write driver

.subckt write_driver din wen wd wdb vdd vss
* data inverter
xinp din_n din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinn din_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* din=1 pulls wdb low, din=0 pulls wd low
* series pair twice the pass width, so the pass sets the write current
xbe wdb wen  mb vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xbd mb  din  vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58
xte wd  wen  mt vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.45 pd=6.58 ps=3.3
xtd mt  din_n vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.45 as=0.87 pd=3.3 ps=6.58
.ends
