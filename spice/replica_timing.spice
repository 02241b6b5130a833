.subckt replica_timing rwl_rep sense_out trim0 trim1 trim2 sae vdd vss

* CODE DECODE
xtrim_inverter0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1
xtrim_inverter1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xtrim_inverter2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xdecode0 trim0_b trim1_b trim2_b vss vss vdd vdd enable0 sky130_fd_sc_hd__and3_1
xdecode1 trim0 trim1_b trim2_b vss vss vdd vdd enable1 sky130_fd_sc_hd__and3_1
xdecode2 trim0_b trim1 trim2_b vss vss vdd vdd enable2 sky130_fd_sc_hd__and3_1
xdecode3 trim0 trim1 trim2_b vss vss vdd vdd enable3 sky130_fd_sc_hd__and3_1
xdecode4 trim0_b trim1_b trim2 vss vss vdd vdd enable4 sky130_fd_sc_hd__and3_1
xdecode5 trim0 trim1_b trim2 vss vss vdd vdd enable5 sky130_fd_sc_hd__and3_1
xdecode6 trim0_b trim1 trim2 vss vss vdd vdd enable6 sky130_fd_sc_hd__and3_1
xdecode7 trim0 trim1 trim2 vss vss vdd vdd enable7 sky130_fd_sc_hd__and3_1

* CODE-0 PATH
* Code 0 fires sae from the replica wordline itself, three gates after it rises, without waiting for
* the replica bitline, so code 0 reads wrong at every corner however strong the read stack is. In
* every other code enable0 is low and stage 0 is gated by sense_out, one gate later.
xcode0 enable0 rwl_rep sense_out vss vss vdd vdd sensed0 sky130_fd_sc_hd__a21o_1

* TRIM DELAY LINE
* The replica edge enters at the stage picked by the code and runs back to stage 0, and each code
* adds one stage to the code below it. Code 1 adds only stage 0 after the replica's crossing.
* Every stage is also gated by sense_out, so sae falls as soon as the replica bitline is restored
* rather than after the edge has run back through the line.
xstage7 enable7 vss sense_out vss vss vdd vdd tap7_b sky130_fd_sc_hd__o21ai_1
xinvert7 tap7_b vss vss vdd vdd late6 sky130_fd_sc_hd__inv_1 $ with the stage alone, a step of 80 ps at ff_hot
xstage6 enable6 late6 sense_out vss vss vdd vdd tap6_b sky130_fd_sc_hd__o21ai_1
xinvert6 tap6_b vss vss vdd vdd late5 sky130_fd_sc_hd__inv_1
xstage5 enable5 late5 sense_out vss vss vdd vdd tap5_b sky130_fd_sc_hd__o21ai_1
xinvert5 tap5_b vss vss vdd vdd late4 sky130_fd_sc_hd__inv_1
xstage4 enable4 late4 sense_out vss vss vdd vdd tap4_b sky130_fd_sc_hd__o21ai_1
xinvert4 tap4_b vss vss vdd vdd late3 sky130_fd_sc_hd__inv_1
xstage3 enable3 late3 sense_out vss vss vdd vdd tap3_b sky130_fd_sc_hd__o21ai_1
xinvert3 tap3_b vss vss vdd vdd late2 sky130_fd_sc_hd__inv_1
xstage2 enable2 late2 sense_out vss vss vdd vdd tap2_b sky130_fd_sc_hd__o21ai_1
xinvert2 tap2_b vss vss vdd vdd late1 sky130_fd_sc_hd__inv_1
xstage1 enable1 late1 sense_out vss vss vdd vdd tap1_b sky130_fd_sc_hd__o21ai_1
xinvert1 tap1_b vss vss vdd vdd late0 sky130_fd_sc_hd__inv_1
xstage0 enable0 late0 sensed0 vss vss vdd vdd tap0_b sky130_fd_sc_hd__o21ai_1 $ sets code 1's margin, see below

* SAE DRIVER
* Stage 0 is the small o21ai_1, whose slow fall into the inv_8 sets code 1's margin over the replica's
* crossing. That lifts the guard at the default code over the mean plus 3 sigma of delta at every
* corner for less read access than one more code, and its delay grows less from ff_hot to ss_cold
* than two inverters' did, which narrows the guard's spread over the corners.
xsae_driver tap0_b vss vss vdd vdd sae sky130_fd_sc_hd__inv_8 $ 16 latch clocks and 80 um of wire
.ends replica_timing
