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
* c is ramped in a transient rather than swept in DC. A DC point that misses its first Newton pass
* is solved afresh, which took gmin and source stepping at several hundred points a run. Each c has
* one solution on the line, and the 92 us ramp gives the DC figures within 0.1 mV.
vsweep sweep 0 pwl(0 -1.15 92u 1.15)
eline line 0 sweep 0 {vdd}
bforce_q force_q 0 v = v(xc.qb) + v(line)
rforce_q force_q xc.q 1e-3
bforce_qb force_qb 0 v = v(xc.q) - v(line)
rforce_qb force_qb xc.qb 1e12

* Both halves start at c = -1.15 vdd with q low and qb high, where this guess lets the first
* operating point converge without stepping.
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save sweep vdd xc.q xc.qb

* HOLD
tran 100n 92u
linearize
wrdata hold_q.txt v(sweep) v(vdd) v(xc.q) v(xc.qb)
alter rforce_q 1e12
alter rforce_qb 1e-3
tran 100n 92u
linearize
wrdata hold_qb.txt v(sweep) v(vdd) v(xc.q) v(xc.qb)

* READ WORDLINE HIGH
alter erwl gain = 1
tran 100n 92u
linearize
wrdata read_qb.txt v(sweep) v(vdd) v(xc.q) v(xc.qb)
alter rforce_q 1e-3
alter rforce_qb 1e12
tran 100n 92u
linearize
wrdata read_q.txt v(sweep) v(vdd) v(xc.q) v(xc.qb)

* WRITE WORDLINE HIGH, BOTH WRITE BITLINES AT VDD
alter erwl gain = 0
alter ewwl gain = 1
tran 100n 92u
linearize
wrdata write_port_q.txt v(sweep) v(vdd) v(xc.q) v(xc.qb)
alter rforce_q 1e12
alter rforce_qb 1e-3
tran 100n 92u
linearize
wrdata write_port_qb.txt v(sweep) v(vdd) v(xc.q) v(xc.qb)
.endc
.end
