bitcell write margin
.include ../build/netlist/bitcell.spice

xc wwl 0 wbl wblb vdd vdd 0 bitcell

vvdd vdd 0 {vdd}
ewwl wwl 0 vdd 0 1

* BITLINE PROGRAMME
* wblb low writes q = 1 and rises again, then wbl ramps down until q falls, rises again, and wblb
* ramps down until q rises. Both flips start from a written state in this one instance.
* A DC sweep cannot stand in for the ramps because under signoff's HSPICE compatibility each sweep
* point is solved afresh and the latch lands on either branch. The ramps fall at vdd per 800 ns,
* slow enough that the flip lags the static trip by 4 to 9 mV, which lowers the figure.
* Each ramp starts at 0.75 vdd, well above the highest flip at any corner (0.57 vdd), after a 10 ns
* step down from vdd. A cell that flips during that step gives no crossing in the window and ends
* the run with the error below.
vwbl wbl 0 pwl(0 {vdd} 3n {vdd} 13n {0.75 * vdd} 613n 0 614n {vdd})
vwblb wblb 0 pwl(0 0 1n 0 2n {vdd} 615n {vdd} 625n {0.75 * vdd} 1225n 0)

.control
* Keep the 0.2 ns step. Just below the trip a cell can settle in an intermediate state with the
* wordline open, and steps of 0.5 ns or more can carry it past that state and raise the figure by
* up to 20 mV.
tran 10p 1225n 0 0.2n
let state = v(xc.q) - v(xc.qb)

* FLIP POINTS
* A failed measure keeps the -1 set here. That happens when the cell loses its written state
* with both bitlines high or never flips, and the run then ends in an error with no figure.
let wbl_flip_v = -1
let wblb_flip_v = -1
meas tran wbl_flip_v find v(wbl) when state=0 fall=1 from=13n to=613n
meas tran wblb_flip_v find v(wblb) when state=0 rise=1 from=625n to=1225n

if wbl_flip_v < 0 | wblb_flip_v < 0
  echo Error: the cell did not flip from its written state
else
  if wbl_flip_v < wblb_flip_v
    let write_margin_mv = 1000 * wbl_flip_v
  else
    let write_margin_mv = 1000 * wblb_flip_v
  end
  print write_margin_mv
end
.endc
.end
