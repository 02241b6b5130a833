replica column crossing and bitline capacitance, driven through the read wordline's length of metal 3
vvdd vdd 0 {vdd}

* SEQUENCE
* Two reads 10 ns apart. The precharge releases as the read state sets, and the replica
* wordline's last NAND switches 0.3 ns later, after the decoder copy. The precharge returns
* 1 ns after the wordline falls.
.param read1=2n read2=12n edge=0.1n lead=0.3n width=2n
vset set_src 0 pwl(0 {vdd}
+ {read1} {vdd} {read1+edge} 0 {read1+lead+width+1n} 0 {read1+lead+width+1n+edge} {vdd}
+ {read2} {vdd} {read2+edge} 0 {read2+lead+width+1n} 0 {read2+lead+width+1n+edge} {vdd})
vline line_src 0 pwl(0 0
+ {read1+lead} 0 {read1+lead+edge} {vdd} {read1+lead+width} {vdd} {read1+lead+width+edge} 0
+ {read2+lead} 0 {read2+lead+edge} {vdd} {read2+lead+width} {vdd} {read2+lead+width+edge} 0)

* READ PRECHARGE
xprecharge_nand set_src vdd vdd 0 0 vdd vdd rpre_b sky130_fd_sc_hd__nand3_4
crpre_b rpre_b 0 40f $ the sixteen data columns' precharge gates and 78 um of metal 3

* REPLICA WORDLINE
xline_nand line_src vdd 0 0 vdd vdd line_b sky130_fd_sc_hd__nand2_2
xdrive line_b 0 0 vdd vdd rwl_rep0 sky130_fd_sc_hd__inv_8
rwire0 rwl_rep0 rwl_rep1 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire0 rwl_rep1 0 0.69f
rwire1 rwl_rep1 rwl_rep2 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire1 rwl_rep2 0 0.69f
rwire2 rwl_rep2 rwl_rep3 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire2 rwl_rep3 0 0.69f
rwire3 rwl_rep3 rwl_rep4 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire3 rwl_rep4 0 0.69f
rwire4 rwl_rep4 rwl_rep5 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire4 rwl_rep5 0 0.69f
rwire5 rwl_rep5 rwl_rep6 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire5 rwl_rep6 0 0.69f
rwire6 rwl_rep6 rwl_rep7 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire6 rwl_rep7 0 0.69f
rwire7 rwl_rep7 rwl_rep8 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire7 rwl_rep8 0 0.69f
rwire8 rwl_rep8 rwl_rep9 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire8 rwl_rep9 0 0.69f
rwire9 rwl_rep9 rwl_rep10 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire9 rwl_rep10 0 0.69f
rwire10 rwl_rep10 rwl_rep11 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire10 rwl_rep11 0 0.69f
rwire11 rwl_rep11 rwl_rep12 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire11 rwl_rep12 0 0.69f
rwire12 rwl_rep12 rwl_rep13 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire12 rwl_rep13 0 0.69f
rwire13 rwl_rep13 rwl_rep14 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire13 rwl_rep14 0 0.69f
rwire14 rwl_rep14 rwl_rep15 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire14 rwl_rep15 0 0.69f
rwire15 rwl_rep15 rwl_rep16 sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire15 rwl_rep16 0 0.69f
rwire16 rwl_rep16 rwl_rep sky130_fd_pr__res_generic_m3 w=0.34 l=4.6
cwire16 rwl_rep 0 0.69f

* REPLICA
* The data rows' read wordlines stay low.
xreplica rwl_rep rpre_b sense_out 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 replica_column

* DELAY LINE INPUTS
* sense_out gates every stage of the delay line and the code-0 path, here at the default code 2
xload_code0 0 0 sense_out 0 0 vdd vdd load_code0 sky130_fd_sc_hd__a21o_1
xload_stage0 0 0 sense_out 0 0 vdd vdd load_stage0 sky130_fd_sc_hd__o21ai_1
xload_stage1 0 0 sense_out 0 0 vdd vdd load_stage1 sky130_fd_sc_hd__o21ai_1
xload_stage2 vdd 0 sense_out 0 0 vdd vdd load_stage2 sky130_fd_sc_hd__o21ai_1
xload_stage3 0 0 sense_out 0 0 vdd vdd load_stage3 sky130_fd_sc_hd__o21ai_1
xload_stage4 0 0 sense_out 0 0 vdd vdd load_stage4 sky130_fd_sc_hd__o21ai_1
xload_stage5 0 0 sense_out 0 0 vdd vdd load_stage5 sky130_fd_sc_hd__o21ai_1
xload_stage6 0 0 sense_out 0 0 vdd vdd load_stage6 sky130_fd_sc_hd__o21ai_1
xload_stage7 0 0 sense_out 0 0 vdd vdd load_stage7 sky130_fd_sc_hd__o21ai_1

* BITLINE CAPACITANCE
* A second replica, precharged with the precharge off and its wordline low, takes 1 A of AC
* on its bitline. C = Im(1/Z) / (2 pi f) drops the keeper's conductance.
xprobe 0 vdd probe_sense 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 replica_column
iprobe 0 xprobe.rbl dc 0 ac 1
.nodeset v(xprobe.rbl)={vdd}

* DRAWN BITLINE RESISTANCE
* Extraction is capacitance only, so the drawn bitline's resistance is taken from its track:
* 58.98 um of metal 2, 0.20 wide, from the sense stage's input to the farthest stack, in the
* kit's res_generic_m2 at the corner's sheet resistance.
.param track_length=58.98
rtrack track 0 sky130_fd_pr__res_generic_m2 w=0.20 l={track_length}
vtrack track 0 dc 0.1

.control
save v(rwl_rep) v(sense_out) v(vdd) i(vtrack) v(xprobe.rbl)
tran 2p 22n 0 2p
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran wordline1 when v(rwl_rep)=$&half rise=1
meas tran sensed1 when v(sense_out)=$&half rise=1
meas tran wordline2 when v(rwl_rep)=$&half rise=2
meas tran sensed2 when v(sense_out)=$&half rise=2
meas tran track_current find i(vtrack) at=1n
let crossing1 = (sensed1 - wordline1) * 1e12
let crossing2 = (sensed2 - wordline2) * 1e12
let crossing = crossing1
if crossing2 gt crossing1
  let crossing = crossing2
end
let track_ohm = 0.1 / abs(track_current)
echo "replica_crossing_first_ps = $&crossing1"
echo "replica_crossing_second_ps = $&crossing2"
echo "replica_crossing_ps = $&crossing"
echo "rbl_track_ohm = $&track_ohm"
set track_ohm = $&track_ohm

op
print v(xprobe.rbl)
ac lin 1 1e9 1e9
let admittance = 1 / v(xprobe.rbl)
let bitline = imag(admittance) / (2 * pi * 1e9)
let bitline_ff = bitline * 1e15
let rc_ps = $track_ohm * bitline * 1e12
echo "replica_bitline_ff = $&bitline_ff"
echo "rbl_track_rc_ps = $&rc_ps"
.endc
.end
