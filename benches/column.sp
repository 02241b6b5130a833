column and replica column, writes, reads at every trim code, latch setup and hold
.include ../build/netlist/bitcell.spice
.include ../build/netlist/replica_cell.spice
.include ../build/netlist/rbl_precharge.spice
.include ../build/netlist/rbl_sense.spice
.include ../build/netlist/wbl_precharge.spice
.include ../build/netlist/write_driver.spice
.include ../spice/column.spice
.include ../spice/replica_column.spice

vvdd vdd 0 {vdd}

* TIMING
* A probe read for the latch setup and hold acts in the first 8 ns, and is searched alone in short runs.
* The replica clocks it at code 0 through the real sae driver and wire, after one read that clears the
* probe latch. The column then writes row 15 to 1 and row 0 to 0, and reads row 0 and row 15 in turn
* at each trim code.
.param probe_start=-1n probe_end=1.5n
.param write1=20n write0=30n
* Reads start every 10 ns from 40 ns. A read lasts 1.0 ns plus 0.4 ns a code, so the wordline falls
* soon after the latest sae, as in the read timing.

* WORDLINE MODELS
.subckt write_wordline in out vdd
xdriver in 0 0 vdd vdd near sky130_fd_sc_hd__buf_4
rseg1 near n1 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg2 n1 n2 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg3 n2 n3 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg4 n3 out sky130_fd_pr__res_generic_m2 w=0.14 l=20
* wire estimate, 0.15 fF/um
cseg1 n1 0 3f
cseg2 n2 0 3f
cseg3 n3 0 3f
cseg4 out 0 3f
xload1 n1 0 vdd vdd vdd vdd 0 bitcell
xload2 n1 0 vdd vdd vdd vdd 0 bitcell
xload3 n1 0 vdd vdd vdd vdd 0 bitcell
xload4 n1 0 vdd vdd vdd vdd 0 bitcell
xload5 n2 0 vdd vdd vdd vdd 0 bitcell
xload6 n2 0 vdd vdd vdd vdd 0 bitcell
xload7 n2 0 vdd vdd vdd vdd 0 bitcell
xload8 n2 0 vdd vdd vdd vdd 0 bitcell
xload9 n3 0 vdd vdd vdd vdd 0 bitcell
xload10 n3 0 vdd vdd vdd vdd 0 bitcell
xload11 n3 0 vdd vdd vdd vdd 0 bitcell
xload12 n3 0 vdd vdd vdd vdd 0 bitcell
xload13 out 0 vdd vdd vdd vdd 0 bitcell
xload14 out 0 vdd vdd vdd vdd 0 bitcell
xload15 out 0 vdd vdd vdd vdd 0 bitcell
.ends

.subckt read_wordline in out vdd
xdriver in 0 0 vdd vdd near sky130_fd_sc_hd__buf_4
rseg1 near n1 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg2 n1 n2 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg3 n2 n3 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg4 n3 out sky130_fd_pr__res_generic_m2 w=0.14 l=20
* wire estimate, 0.15 fF/um
cseg1 n1 0 3f
cseg2 n2 0 3f
cseg3 n3 0 3f
cseg4 out 0 3f
xload1 n1 vdd 0 0 replica_cell
xload2 n1 vdd 0 0 replica_cell
xload3 n1 vdd 0 0 replica_cell
xload4 n1 vdd 0 0 replica_cell
xload5 n2 vdd 0 0 replica_cell
xload6 n2 vdd 0 0 replica_cell
xload7 n2 vdd 0 0 replica_cell
xload8 n2 vdd 0 0 replica_cell
xload9 n3 vdd 0 0 replica_cell
xload10 n3 vdd 0 0 replica_cell
xload11 n3 vdd 0 0 replica_cell
xload12 n3 vdd 0 0 replica_cell
xload13 out vdd 0 0 replica_cell
xload14 out vdd 0 0 replica_cell
xload15 out vdd 0 0 replica_cell
.ends

* The replica wordline has the same driver and wire, with the replica stacks at its far end.
.subckt replica_wordline in out vdd
xdriver in 0 0 vdd vdd near sky130_fd_sc_hd__buf_4
rseg1 near n1 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg2 n1 n2 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg3 n2 n3 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rseg4 n3 out sky130_fd_pr__res_generic_m2 w=0.14 l=20
* wire estimate, 0.15 fF/um
cseg1 n1 0 3f
cseg2 n2 0 3f
cseg3 n3 0 3f
cseg4 out 0 3f
.ends

* TRIP POINT
* A spare sense cell, swept in DC only; its input stays at the supply during transients.
vtrip trip_in 0 {vdd}
xtrip trip_in 0 trip_out trip_q vdd 0 rbl_sense

* PROBE READ
* One read stack on a bitline built like a data column, with the start and end of its read placed by
* parameters against the replica read at 3.8 ns. It gives the smallest sense margin that still latches
* and the latch hold time.
vprobe_rpre probe_rpre_src 0 pwl(0 0 1.9n 0 1.95n {vdd} {3.8n+probe_end} {vdd} {3.85n+probe_end} 0)
vprobe_rwl probe_rwl_src 0 pwl(0 0 {3.8n+probe_start} 0 {3.85n+probe_start} {vdd} {3.8n+probe_end} {vdd}
+ {3.85n+probe_end} 0)
xprobe_buffer_rpre probe_rpre_src 0 0 vdd vdd probe_rpre_b sky130_fd_sc_hd__buf_2
xprobe_rwl probe_rwl_src probe_rwl vdd read_wordline
xprobe_on probe_rwl probe_rbl4 vdd 0 replica_cell
xprobe_off1 0 probe_rbl1 0 0 replica_cell
xprobe_off2 0 probe_rbl1 0 0 replica_cell
xprobe_off3 0 probe_rbl1 0 0 replica_cell
xprobe_off4 0 probe_rbl1 0 0 replica_cell
xprobe_off5 0 probe_rbl2 0 0 replica_cell
xprobe_off6 0 probe_rbl2 0 0 replica_cell
xprobe_off7 0 probe_rbl2 0 0 replica_cell
xprobe_off8 0 probe_rbl2 0 0 replica_cell
xprobe_off9 0 probe_rbl3 0 0 replica_cell
xprobe_off10 0 probe_rbl3 0 0 replica_cell
xprobe_off11 0 probe_rbl3 0 0 replica_cell
xprobe_off12 0 probe_rbl3 0 0 replica_cell
xprobe_off13 0 probe_rbl4 0 0 replica_cell
xprobe_off14 0 probe_rbl4 0 0 replica_cell
xprobe_off15 0 probe_rbl4 0 0 replica_cell
rprobe0 probe_rbl probe_rbl1 sky130_fd_pr__res_generic_m1 w=0.14 l=6
rprobe1 probe_rbl1 probe_rbl2 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rprobe2 probe_rbl2 probe_rbl3 sky130_fd_pr__res_generic_m1 w=0.14 l=12
rprobe3 probe_rbl3 probe_rbl4 sky130_fd_pr__res_generic_m1 w=0.14 l=12
* wire estimate, 0.15 fF/um
cprobe0 probe_rbl 0 0.9f
cprobe1 probe_rbl1 0 1.8f
cprobe2 probe_rbl2 0 1.8f
cprobe3 probe_rbl3 0 1.8f
cprobe4 probe_rbl4 0 0.9f
xprobe_precharge probe_rpre_b probe_sense_out probe_rbl vdd rbl_precharge
xprobe_sense probe_rbl sae_far probe_sense_out probe_q vdd 0 rbl_sense
xprobe_rdata probe_q 0 0 vdd vdd probe_rdata_load sky130_fd_sc_hd__buf_1

* CONTROL STIMULI
vwpre wpre_b_src 0 pwl(0 0 {write1+0.5n} 0 {write1+0.55n} {vdd} {write1+3.6n} {vdd} {write1+3.65n} 0
+ {write0+0.5n} 0 {write0+0.55n} {vdd} {write0+3.6n} {vdd} {write0+3.65n} 0)
vwdrv wdrv_src 0 pwl(0 0 {write1+0.6n} 0 {write1+0.65n} {vdd} {write1+3.5n} {vdd} {write1+3.55n} 0
+ {write0+0.6n} 0 {write0+0.65n} {vdd} {write0+3.5n} {vdd} {write0+3.55n} 0)
vd d_src 0 pwl(0 0 {write1+0.2n} 0 {write1+0.25n} {vdd} {write0+0.2n} {vdd} {write0+0.25n} 0)
vdb db_src 0 pwl(0 {vdd} {write1+0.2n} {vdd} {write1+0.25n} 0 {write0+0.2n} 0 {write0+0.25n} {vdd})
vrpre rpre_b_src 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.9n {vdd} 1.95n 0 3.5n 0 3.55n {vdd} 5.7n {vdd}
+ 5.75n 0 40.5n 0 40.55n {vdd} 41.9n {vdd} 41.95n 0 50.5n 0 50.55n {vdd} 51.9n {vdd} 51.95n 0
+ 60.5n 0 60.55n {vdd} 62.3n {vdd} 62.35n 0 70.5n 0 70.55n {vdd} 72.3n {vdd} 72.35n 0 80.5n 0
+ 80.55n {vdd} 82.7n {vdd} 82.75n 0 90.5n 0 90.55n {vdd} 92.7n {vdd} 92.75n 0 100.5n 0
+ 100.55n {vdd} 103.1n {vdd} 103.15n 0 110.5n 0 110.55n {vdd} 113.1n {vdd} 113.15n 0 120.5n 0
+ 120.55n {vdd} 123.5n {vdd} 123.55n 0 130.5n 0 130.55n {vdd} 133.5n {vdd} 133.55n 0 140.5n 0
+ 140.55n {vdd} 143.9n {vdd} 143.95n 0 150.5n 0 150.55n {vdd} 153.9n {vdd} 153.95n 0 160.5n 0
+ 160.55n {vdd} 164.3n {vdd} 164.35n 0 170.5n 0 170.55n {vdd} 174.3n {vdd} 174.35n 0 180.5n 0
+ 180.55n {vdd} 184.7n {vdd} 184.75n 0 190.5n 0 190.55n {vdd} 194.7n {vdd} 194.75n 0)
vtrim0 trim0_src 0 pwl(0 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0
+ 140n 0 140.05n {vdd} 160n {vdd} 160.05n 0 180n 0 180.05n {vdd})
vtrim1 trim1_src 0 pwl(0 0 80n 0 80.05n {vdd} 120n {vdd} 120.05n 0 160n 0 160.05n {vdd})
vtrim2 trim2_src 0 pwl(0 0 120n 0 120.05n {vdd})

xbuffer_wpre wpre_b_src 0 0 vdd vdd wpre_b sky130_fd_sc_hd__buf_2
xbuffer_wdrv wdrv_src 0 0 vdd vdd wdrv sky130_fd_sc_hd__buf_2
xbuffer_d d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbuffer_db db_src 0 0 vdd vdd db sky130_fd_sc_hd__buf_2
xbuffer_rpre rpre_b_src 0 0 vdd vdd rpre_b sky130_fd_sc_hd__buf_2
xbuffer_trim0 trim0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbuffer_trim1 trim1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuffer_trim2 trim2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1

* WORDLINES
* Driver sized like a wordline driver, 80 um of m2 in four segments, the other 15 columns
* as real cells along the wire, this column at the far end.
vwwl15 wwl15_src 0 pwl(0 0 {write1+1.0n} 0 {write1+1.05n} {vdd} {write1+3.0n} {vdd} {write1+3.05n} 0)
vwwl0 wwl0_src 0 pwl(0 0 {write0+1.0n} 0 {write0+1.05n} {vdd} {write0+3.0n} {vdd} {write0+3.05n} 0)
vrwl0 rwl0_src 0 pwl(0 0 40.8n 0 40.85n {vdd} 41.8n {vdd} 41.85n 0 60.8n 0 60.85n {vdd} 62.2n {vdd}
+ 62.25n 0 80.8n 0 80.85n {vdd} 82.6n {vdd} 82.65n 0 100.8n 0 100.85n {vdd} 103n {vdd} 103.05n 0
+ 120.8n 0 120.85n {vdd} 123.4n {vdd} 123.45n 0 140.8n 0 140.85n {vdd} 143.8n {vdd} 143.85n 0
+ 160.8n 0 160.85n {vdd} 164.2n {vdd} 164.25n 0 180.8n 0 180.85n {vdd} 184.6n {vdd} 184.65n 0)
vrwl15 rwl15_src 0 pwl(0 0 50.8n 0 50.85n {vdd} 51.8n {vdd} 51.85n 0 70.8n 0 70.85n {vdd}
+ 72.2n {vdd} 72.25n 0 90.8n 0 90.85n {vdd} 92.6n {vdd} 92.65n 0 110.8n 0 110.85n {vdd} 113n {vdd}
+ 113.05n 0 130.8n 0 130.85n {vdd} 133.4n {vdd} 133.45n 0 150.8n 0 150.85n {vdd} 153.8n {vdd}
+ 153.85n 0 170.8n 0 170.85n {vdd} 174.2n {vdd} 174.25n 0 190.8n 0 190.85n {vdd} 194.6n {vdd}
+ 194.65n 0)
vrwlrep rwl_rep_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.8n {vdd} 1.85n 0 3.8n 0 3.85n {vdd} 5.6n {vdd}
+ 5.65n 0 40.8n 0 40.85n {vdd} 41.8n {vdd} 41.85n 0 50.8n 0 50.85n {vdd} 51.8n {vdd} 51.85n 0
+ 60.8n 0 60.85n {vdd} 62.2n {vdd} 62.25n 0 70.8n 0 70.85n {vdd} 72.2n {vdd} 72.25n 0 80.8n 0
+ 80.85n {vdd} 82.6n {vdd} 82.65n 0 90.8n 0 90.85n {vdd} 92.6n {vdd} 92.65n 0 100.8n 0
+ 100.85n {vdd} 103n {vdd} 103.05n 0 110.8n 0 110.85n {vdd} 113n {vdd} 113.05n 0 120.8n 0
+ 120.85n {vdd} 123.4n {vdd} 123.45n 0 130.8n 0 130.85n {vdd} 133.4n {vdd} 133.45n 0 140.8n 0
+ 140.85n {vdd} 143.8n {vdd} 143.85n 0 150.8n 0 150.85n {vdd} 153.8n {vdd} 153.85n 0 160.8n 0
+ 160.85n {vdd} 164.2n {vdd} 164.25n 0 170.8n 0 170.85n {vdd} 174.2n {vdd} 174.25n 0 180.8n 0
+ 180.85n {vdd} 184.6n {vdd} 184.65n 0 190.8n 0 190.85n {vdd} 194.6n {vdd} 194.65n 0)

xwwl15 wwl15_src wwl15 vdd write_wordline
xwwl0 wwl0_src wwl0 vdd write_wordline
xrwl15 rwl15_src rwl15 vdd read_wordline
xrwl0 rwl0_src rwl0 vdd read_wordline
xrwlrep rwl_rep_src rwl_rep vdd replica_wordline

* DEVICES UNDER TEST
xcol wwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl15 rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ rpre_b sae_far wpre_b wdrv d db q vdd 0 column
xreplica rwl_rep rpre_b trim0 trim1 trim2 sae vdd 0 replica_column

* rdata into one cell input and its wire (wire estimate)
xrdata q 0 0 vdd vdd rdata_load sky130_fd_sc_hd__buf_1
cq q 0 3f

* SAE WIRE
* 80 um of m2 to the 16 latches: this column, the probe and 14 real rbl_sense cells held idle.
rsae1 sae s1 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rsae2 s1 s2 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rsae3 s2 s3 sky130_fd_pr__res_generic_m2 w=0.14 l=20
rsae4 s3 sae_far sky130_fd_pr__res_generic_m2 w=0.14 l=20
* wire estimate, 0.15 fF/um
csae1 s1 0 3f
csae2 s2 0 3f
csae3 s3 0 3f
csae4 sae_far 0 3f
xlatch1 vdd s1 so1 q1 vdd 0 rbl_sense
xlatch2 vdd s1 so2 q2 vdd 0 rbl_sense
xlatch3 vdd s1 so3 q3 vdd 0 rbl_sense
xlatch4 vdd s1 so4 q4 vdd 0 rbl_sense
xlatch5 vdd s2 so5 q5 vdd 0 rbl_sense
xlatch6 vdd s2 so6 q6 vdd 0 rbl_sense
xlatch7 vdd s2 so7 q7 vdd 0 rbl_sense
xlatch8 vdd s2 so8 q8 vdd 0 rbl_sense
xlatch9 vdd s3 so9 q9 vdd 0 rbl_sense
xlatch10 vdd s3 so10 q10 vdd 0 rbl_sense
xlatch11 vdd s3 so11 q11 vdd 0 rbl_sense
xlatch12 vdd s3 so12 q12 vdd 0 rbl_sense
xlatch13 vdd sae_far so13 q13 vdd 0 rbl_sense
xlatch14 vdd sae_far so14 q14 vdd 0 rbl_sense

* INITIAL CELL STATES
* Rows 1 to 14 store 1, so a read of 0 sees the most leakage; rows 0 and 15 start opposite to what is written.
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0 v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0 v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0 v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0

.control
let supply = 0
let half = 0
let trip = 0
let low_level = 0
let high_level = 0
let errors = 0
let sae_ns = vector(8)
let margin_ps = vector(8)
let correct = vector(8)
let rbl_fall_ps = vector(8)
let rbl_low_zero = 10
let sae_fall_ns = 0
let code = 0
let step = 0
let early = 0
let late = 0
let middle = 0
let ending = 0
let clock_at = 0
let bracket_ok = 1
let start_at = 0

* TRIP POINT
save v(vdd) v(trip_in) v(trip_out)
dc vtrip 0 2 5m
let supply[0] = v(vdd)[0]
let half[0] = supply/2
let low_level[0] = 0.1*supply
let high_level[0] = 0.9*supply
meas dc trip_found when v(trip_out)=v(trip_in) > /dev/null
let trip[0] = trip_found
let value = 100*trip/supply
echo "trip_v = $&trip"
echo "trip_pct = $&value"
destroy all

* SETUP SEARCH
* Bisect the start of the probe read against the fixed sae; the late read end keeps the hold out of it.
save v(probe_rbl) v(sae_far) v(probe_q) v(probe_rpre_b) v(probe_sense_out)
let early[0] = -1.8e-9
let late[0] = 0.4e-9
alterparam probe_end = 3e-9
alterparam probe_start = $&late
reset
tran 20p 8n
meas tran probe_q_end find v(probe_q) at=7.9n > /dev/null
let bracket_ok[0] = probe_q_end lt half
destroy all
let step[0] = 0
while step lt 9
  let middle[0] = (early + late)/2
  alterparam probe_start = $&middle
  reset
  tran 20p 8n
  meas tran probe_q_end find v(probe_q) at=7.9n > /dev/null
  if probe_q_end gt half
    let early[0] = middle
  else
    let late[0] = middle
  end
  destroy all
  let step[0] = step + 1
end

* last passing start, measured again
alterparam probe_start = $&early
reset
tran 20p 8n
meas tran probe_cross when v(probe_rbl)=$&trip fall=1 td=2n > /dev/null
meas tran probe_sense when v(probe_sense_out)=$&half rise=1 td=2n > /dev/null
meas tran probe_clock when v(sae_far)=$&half rise=1 td=3.5n > /dev/null
meas tran probe_q_end find v(probe_q) at=7.9n > /dev/null
let clock_at[0] = probe_clock
let value = (probe_q_end gt half)*bracket_ok
echo "setup_search_ok = $&value"
let value = 1e12*(probe_clock - probe_cross)
echo "m_f_ps = $&value"
let value = 1e12*(probe_clock - probe_sense)
echo "setup_from_sense_out_ps = $&value"
destroy all

* HOLD SEARCH
* Start the probe read 300 ps earlier than the last pass, then bisect its end (wordline low,
* precharge on) from 0.1 ns after its start to 0.6 ns after sae.
let start_at[0] = early - 300e-12
alterparam probe_start = $&start_at
let early[0] = start_at + 0.1e-9
let late[0] = clock_at - 3.8e-9 + 0.6e-9
alterparam probe_end = $&early
reset
tran 20p 8n
meas tran probe_q_end find v(probe_q) at=7.9n > /dev/null
let bracket_ok[0] = probe_q_end lt half
destroy all
let step[0] = 0
while step lt 9
  let middle[0] = (early + late)/2
  alterparam probe_end = $&middle
  reset
  tran 20p 8n
  meas tran probe_q_end find v(probe_q) at=7.9n > /dev/null
  if probe_q_end gt half
    let late[0] = middle
  else
    let early[0] = middle
  end
  destroy all
  let step[0] = step + 1
end

* last passing read end, measured again
alterparam probe_end = $&late
reset
tran 20p 8n
meas tran probe_clock when v(sae_far)=$&half rise=1 td=3.5n > /dev/null
meas tran probe_precharge when v(probe_rpre_b)=$&half fall=1 td=2n > /dev/null
meas tran probe_sense_fall when v(probe_sense_out)=$&half fall=1 td=2n > /dev/null
meas tran probe_q_end find v(probe_q) at=7.9n > /dev/null
let value = (probe_q_end gt half)*bracket_ok
echo "hold_search_ok = $&value"
let value = 1e12*(probe_sense_fall - probe_clock)
echo "hold_ps = $&value"
let value = 1e12*(probe_precharge - probe_clock)
echo "hold_precharge_ps = $&value"
destroy all

* MAIN RUN
save v(wdrv) v(wpre_b) v(wwl0) v(wwl15) v(xcol.wbl4) v(xcol.wblb4) v(xcol.xcell0.q) v(xcol.xcell15.q)
+ v(rwl15) v(rpre_b) v(xcol.rbl) v(sae_far) v(q)
* Gear integration, set after the last reset: with the default method this run stops at ss_cold with
* a time step too small at the trim change from code 4 to code 5.
option method=gear
tran 20p 200n

* writes
meas tran write1_drive when v(wdrv)=$&half rise=1 td=20n > /dev/null
meas tran write1_low when v(xcol.wblb4)=$&low_level fall=1 td=20n > /dev/null
meas tran write0_drive when v(wdrv)=$&half rise=1 td=30n > /dev/null
meas tran write0_low when v(xcol.wbl4)=$&low_level fall=1 td=30n > /dev/null
meas tran write1_wordline when v(wwl15)=$&half rise=1 td=20n > /dev/null
meas tran write0_wordline when v(wwl0)=$&half rise=1 td=30n > /dev/null
meas tran row15_after find v(xcol.xcell15.q) at=29n > /dev/null
meas tran row0_after find v(xcol.xcell0.q) at=39n > /dev/null
let value = 1e9*max(write1_low - write1_drive, write0_low - write0_drive)
echo "write_low_ns = $&value"
let value = 1e9*min(write1_wordline - write1_low, write0_wordline - write0_low)
echo "write_wordline_after_low_ns = $&value"
meas tran write0_release when v(wpre_b)=$&half fall=1 td=30n > /dev/null
meas tran write0_restored when v(xcol.wbl4)=$&high_level rise=1 td=$&write0_release > /dev/null
let value = 1e9*(write0_restored - write0_release)
echo "wbl_restore_ns = $&value"
let value = (row15_after lt half) + (row0_after gt half)
let errors[0] = value
echo "write_errors = $&value"

* reads, row 0 (stored 0) then row 15 (stored 1) at each code
while code lt 8
  let start0 = 40e-9 + 20e-9*code
  let start1 = start0 + 10e-9
  let end0 = start0 + 9.5e-9
  let end1 = start1 + 9.5e-9
  meas tran zero_q find v(q) at=$&end0 > /dev/null
  meas tran zero_rbl min v(xcol.rbl) from=$&start0 to=$&end0 > /dev/null
  meas tran one_rwl when v(rwl15)=$&half rise=1 td=$&start1 > /dev/null
  meas tran one_cross when v(xcol.rbl)=$&trip fall=1 td=$&start1 > /dev/null
  meas tran one_sae when v(sae_far)=$&half rise=1 td=$&start1 > /dev/null
  meas tran one_sae_fall when v(sae_far)=$&half fall=1 td=$&one_sae > /dev/null
  meas tran one_q find v(q) at=$&end1 > /dev/null
  let sae_ns[code] = 1e9*(one_sae - one_rwl)
  let margin_ps[code] = 1e12*(one_sae - one_cross)
  let rbl_fall_ps[code] = 1e12*(one_cross - one_rwl)
  let correct[code] = one_q gt half
  if zero_rbl lt rbl_low_zero
    let rbl_low_zero[0] = zero_rbl
  end
  if zero_q gt half
    let errors[0] = errors + 1
  end
  if code gt 1
    if one_q lt half
      let errors[0] = errors + 1
    end
  end
  if code eq 7
    let sae_fall_ns[0] = 1e9*(one_sae_fall - one_rwl)
  end
  let value = sae_ns[code]
  echo "sae_ns_code$&code = $&value"
  let value = margin_ps[code]
  echo "margin_ps_code$&code = $&value"
  let value = correct[code]
  echo "read_one_correct_code$&code = $&value"
  let code[0] = code + 1
end
meas tran last_precharge when v(rpre_b)=$&half fall=1 td=190n > /dev/null
meas tran last_restored when v(xcol.rbl)=$&high_level rise=1 td=$&last_precharge > /dev/null
let value = 1e9*(last_restored - last_precharge)
echo "rbl_restore_ns = $&value"
destroy all
let step_min = 1e3*(sae_ns[1] - sae_ns[0])
let step_max = step_min
let code[0] = 1
while code lt 7
  let value = 1e3*(sae_ns[code+1] - sae_ns[code])
  if value lt step_min
    let step_min[0] = value
  end
  if value gt step_max
    let step_max[0] = value
  end
  let code[0] = code + 1
end
let value = rbl_fall_ps[2]
echo "rbl_fall_ps = $&value"
echo "rbl_low_reading_zero_v = $&rbl_low_zero"
echo "step_min_ps = $&step_min"
echo "step_max_ps = $&step_max"
let value = margin_ps[2]
echo "margin_default_ps = $&value"
let value = 1 - correct[0]
echo "code0_reads_wrong = $&value"
echo "sae_fall_code7_ns = $&sae_fall_ns"
echo "errors = $&errors"
.endc
.end
