bitcell static noise margin, hold, read and write-port read
.include ../build/netlist/bitcell.spice

xc wwl rwl wbl wblb rbl vdd 0 bitcell

vvdd vdd 0 {vdd}
ewwl wwl 0 vdd 0 0
erwl rwl 0 vdd 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* FORCING
* Each half of the butterfly comes from this one instance, so a sample keeps its own mismatch in both.
* One node is forced onto the line q - qb = c through 1e-3 ohm while the other forcing path is
* opened to 1e12 ohm, and both halves are then solved on the same c grid.
vsweep sweep 0 0
eline line 0 sweep 0 {vdd}
bforce_q force_q 0 v = v(xc.qb) + v(line)
rforce_q force_q xc.q 1e-3
bforce_qb force_qb 0 v = v(xc.q) - v(line)
rforce_qb force_qb xc.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* HOLD
dc vsweep -1.15 1.15 0.0025
wrdata hold_q.txt v(vdd) v(xc.q) v(xc.qb)
alter rforce_q 1e12
alter rforce_qb 1e-3
dc vsweep -1.15 1.15 0.0025
wrdata hold_qb.txt v(vdd) v(xc.q) v(xc.qb)

* READ WORDLINE HIGH
alter erwl gain = 1
dc vsweep -1.15 1.15 0.0025
wrdata read_qb.txt v(vdd) v(xc.q) v(xc.qb)
alter rforce_q 1e-3
alter rforce_qb 1e12
dc vsweep -1.15 1.15 0.0025
wrdata read_q.txt v(vdd) v(xc.q) v(xc.qb)

* WRITE WORDLINE HIGH, BOTH WRITE BITLINES AT VDD
alter erwl gain = 0
alter ewwl gain = 1
dc vsweep -1.15 1.15 0.0025
wrdata write_port_q.txt v(vdd) v(xc.q) v(xc.qb)
alter rforce_q 1e12
alter rforce_qb 1e-3
dc vsweep -1.15 1.15 0.0025
wrdata write_port_qb.txt v(vdd) v(xc.q) v(xc.qb)
.endc
.end
