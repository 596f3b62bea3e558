* extracted sense column, cut down
.subckt sense_column rbl0 rblb0 sae vdd vss
X1 xsa_intp sa_in xsa_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X2 xsa_intn sa_inb xsa_tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
X5 sa_in sae mux_out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 sa_inb sae mux_outb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 xsa_outn xsa_outp xsa_intp vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.3
X4 xsa_outp xsa_outn xsa_intn vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.3
.ends sense_column

.subckt bitcell wbl wblb rbl rblb wl wwl rwl vdd vss
.ends bitcell
