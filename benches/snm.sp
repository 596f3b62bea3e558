Read static noise margin of the bit cell

.csparam supply = {vdd}

vdd vdd 0 {vdd}

* word lines through their driver's impedance, read word line asserted
vwl wl_source 0 0
rwl wl_source wl 200
vrwl rwl_source 0 {vdd}
rrwl rwl_source rwl 200

* write and read bitlines held at the precharge level
rwbl  vdd wbl  100
rwblb vdd wblb 100
rrbla  vdd rbl_a  100
rrblba vdd rblb_a 100
rrblb  vdd rbl_b  100
rrblbb vdd rblb_b 100

* two cells, one with q forced and one with qb forced, for the two halves of the butterfly
xa wbl wblb rbl_a rblb_a wl wl rwl vdd 0 bitcell
xb wbl wblb rbl_b rblb_b wl wl rwl vdd 0 bitcell

* The forcing sources are ideal because they must hold a latch node against its own inverter.
vsweep sweep 0 0
vforcea sweep xa.q 0
vforceb sweep xb.qb 0

.control
set num_threads=1
save v(sweep) v(xa.qb) v(xb.q)
dc vsweep 0 $&supply 1m
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(xa.qb) v(xb.q)
.endc
.end
