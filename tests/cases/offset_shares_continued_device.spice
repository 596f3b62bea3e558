* Sense amplifier with a device line continued, which the study rewrite refuses

.subckt sense_amp sa_in sa_inb sae trim0 trim1 trim2 trim3 round_en dout vdd vss
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinp intp sa_in tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn intn sa_inb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
