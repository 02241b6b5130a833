column function, writes and reads rows 0 and 15 through the column's own periphery
vvdd vdd 0 {vdd}

* SEQUENCE
* Each slot is 10 ns. A write sets the data, releases the precharge, enables the drivers
* and raises the word line for 3 ns. A read releases the precharge, raises the read word
* line and clocks the latch 3 ns later.
.param w1=2n w2=12n r1=22n r2=32n w3=42n w4=52n r3=62n r4=72n
.param edge=0.1n

vd d_src 0 pwl(0 0 {w1} 0 {w1+edge} {vdd} {w2} {vdd} {w2+edge} 0 {w4} 0 {w4+edge} {vdd})
vdb db_src 0 pwl(0 {vdd} {w1} {vdd} {w1+edge} 0 {w2} 0 {w2+edge} {vdd} {w4} {vdd} {w4+edge} 0)
vwpre wpre_src 0 pwl(0 0
+ {w1+1n} 0 {w1+1n+edge} {vdd} {w1+8n} {vdd} {w1+8n+edge} 0
+ {w2+1n} 0 {w2+1n+edge} {vdd} {w2+8n} {vdd} {w2+8n+edge} 0
+ {w3+1n} 0 {w3+1n+edge} {vdd} {w3+8n} {vdd} {w3+8n+edge} 0
+ {w4+1n} 0 {w4+1n+edge} {vdd} {w4+8n} {vdd} {w4+8n+edge} 0)
vwdrv wdrv_src 0 pwl(0 0
+ {w1+2n} 0 {w1+2n+edge} {vdd} {w1+7n} {vdd} {w1+7n+edge} 0
+ {w2+2n} 0 {w2+2n+edge} {vdd} {w2+7n} {vdd} {w2+7n+edge} 0
+ {w3+2n} 0 {w3+2n+edge} {vdd} {w3+7n} {vdd} {w3+7n+edge} 0
+ {w4+2n} 0 {w4+2n+edge} {vdd} {w4+7n} {vdd} {w4+7n+edge} 0)
vwwl0 wwl0_src 0 pwl(0 0
+ {w1+3n} 0 {w1+3n+edge} {vdd} {w1+6n} {vdd} {w1+6n+edge} 0
+ {w3+3n} 0 {w3+3n+edge} {vdd} {w3+6n} {vdd} {w3+6n+edge} 0)
vwwl15 wwl15_src 0 pwl(0 0
+ {w2+3n} 0 {w2+3n+edge} {vdd} {w2+6n} {vdd} {w2+6n+edge} 0
+ {w4+3n} 0 {w4+3n+edge} {vdd} {w4+6n} {vdd} {w4+6n+edge} 0)
vrpre rpre_src 0 pwl(0 0
+ {r1+1n} 0 {r1+1n+edge} {vdd} {r1+8n} {vdd} {r1+8n+edge} 0
+ {r2+1n} 0 {r2+1n+edge} {vdd} {r2+8n} {vdd} {r2+8n+edge} 0
+ {r3+1n} 0 {r3+1n+edge} {vdd} {r3+8n} {vdd} {r3+8n+edge} 0
+ {r4+1n} 0 {r4+1n+edge} {vdd} {r4+8n} {vdd} {r4+8n+edge} 0)
vrwl0 rwl0_src 0 pwl(0 0
+ {r1+2n} 0 {r1+2n+edge} {vdd} {r1+6n} {vdd} {r1+6n+edge} 0
+ {r4+2n} 0 {r4+2n+edge} {vdd} {r4+6n} {vdd} {r4+6n+edge} 0)
vrwl15 rwl15_src 0 pwl(0 0
+ {r2+2n} 0 {r2+2n+edge} {vdd} {r2+6n} {vdd} {r2+6n+edge} 0
+ {r3+2n} 0 {r3+2n+edge} {vdd} {r3+6n} {vdd} {r3+6n+edge} 0)
vsae sae_src 0 pwl(0 0
+ {r1+5n} 0 {r1+5n+edge} {vdd} {r1+7n} {vdd} {r1+7n+edge} 0
+ {r2+5n} 0 {r2+5n+edge} {vdd} {r2+7n} {vdd} {r2+7n+edge} 0
+ {r3+5n} 0 {r3+5n+edge} {vdd} {r3+7n} {vdd} {r3+7n+edge} 0
+ {r4+5n} 0 {r4+5n+edge} {vdd} {r4+7n} {vdd} {r4+7n+edge} 0)

* DRIVERS
xbuffer_d d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbuffer_db db_src 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
xbuffer_wpre wpre_src 0 0 vdd vdd wpre_b sky130_fd_sc_hd__buf_2
xbuffer_wdrv wdrv_src 0 0 vdd vdd wdrv sky130_fd_sc_hd__buf_2
xbuffer_wwl0 wwl0_src 0 0 vdd vdd wwl0 sky130_fd_sc_hd__buf_2
xbuffer_wwl15 wwl15_src 0 0 vdd vdd wwl15 sky130_fd_sc_hd__buf_2
xbuffer_rpre rpre_src 0 0 vdd vdd rpre_b sky130_fd_sc_hd__buf_2
xbuffer_rwl0 rwl0_src 0 0 vdd vdd rwl0 sky130_fd_sc_hd__buf_2
xbuffer_rwl15 rwl15_src 0 0 vdd vdd rwl15 sky130_fd_sc_hd__buf_2
xbuffer_sae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* COLUMN
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ rpre_b sae wpre_b wdrv d db q vdd 0 column
xload q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1

.control
save v(q) v(vdd)
tran 20p 82n
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2
let errors = 0
* row 0 holds 1, row 15 holds 0, then row 15 holds 1 and row 0 holds 0
meas tran read1 find v(q) at=28.5n > /dev/null
meas tran read2 find v(q) at=38.5n > /dev/null
meas tran read3 find v(q) at=68.5n > /dev/null
meas tran read4 find v(q) at=78.5n > /dev/null
if read1 lt half
  let errors = errors + 1
end
if read2 gt half
  let errors = errors + 1
end
if read3 lt half
  let errors = errors + 1
end
if read4 gt half
  let errors = errors + 1
end
echo "errors = $&errors"
.endc
.end
