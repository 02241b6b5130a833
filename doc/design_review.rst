Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases through it by reading. A second reading of the plan and the specification added two cases (S1, S2). A second round on the revised read path, CI budget and column layout added R14 to R17. A third round on the signed-off design and the plan beyond the specification added R18 to R30, the last found by simulation while R18 was checked. A fourth round on the read path with a default code that holds at every corner, before the core's leaves are drawn, added R31 to R35. A test of the production trim search on logs that go on after a fail added R36. Runs with the logic's kit cells as their extracted layouts added R37 and R38. Fixes that later stages carry name their stage, and rows whose fix is not built yet say so and stand in the pending list. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A replica that matches a data column crosses with the data, so code 0 never fails and a default code of 4 pushes ss_cold access to 4.05 to 5.56 ns.
     - serious
     - Three or four replica stacks are always on, so the replica crosses well ahead of any data bitline and code 0 reads wrong. The default code (3'd2) comes from the timing budget.
     - trim bench, margin and pass at every code and the first failing code at every corner; macro bench, read access at the default code
   * - R2
     - The search only guarantees m_f plus one step. A 100 ps step at typical shrinks to about 70 ps at ff_hot and leaves 117 to 137 ps against 150 ps.
     - serious
     - The step is at least 150 ps minus m_f at ff_hot and monotonic at every corner. With the drawn column it is 92 ps at ff_hot, where m_f is 125 ps, and 131 ps at typical.
     - trim bench prints the smallest step and m_f at every corner
   * - R3
     - The wordline enable rose on the clock edge while the registers still held the old address and data. The old row pulsed and stale data pulled the wrong write bitline low, which an NMOS-only driver can't restore.
     - serious
     - Each port's enable comes from the clock through a dummy register, the same cell with the same load as an address register, then an edge detector and the port's state latch, so it enters the real predecoder two gates after the address complements settle. The first cut also had a predecoder copy in this path, which the second round removed. The drivers act before the write wordline rises.
     - macro bench prints the peak unselected wordline voltage, with addresses stepping 0, 15, 1, 14, and the lowest voltage on the write bitline that must stay high while the wordline is up
   * - R4
     - The write precharge turned on 0.35 to 0.7 ns before the wordline fell, so the written row saw a 6T read through its write access devices and could flip.
     - serious
     - The drivers release and the precharge turns on only after the far-end wordline is low.
     - macro bench prints the gap from the far-end write wordline falling to the write precharge turning on; snm bench prints the write-port read SNM with mismatch
   * - R5
     - sae also ended the read, and the precharge restored the bitline while a latch that was transparent on sae was still open, so a stored 1 was lost.
     - serious
     - The sense latch captures on the rising edge of sae and holds. The read wordline falls and the precharge turns on at least the latch hold time plus 100 ps after sae at ff_hot.
     - macro bench checks rdata through an idle cycle with ren low and prints the time from sae to the read precharge
   * - R6
     - SNM and write margin rows had samples but no corners, so they were sampled at typical only.
     - serious
     - Every corner is listed on the three rows.
     - hold_snm, read_snm and write_margin rows, 30 samples at each corner and temperature
   * - R7
     - The corner table had sf and fs swapped for this kit, whose sf is fast NMOS with slow PMOS. The worst write corner is fs.
     - moderate
     - Stress column corrected. fs runs at both temperatures through the rows' temperature list.
     - crossings run at ss and sf at 85 C and fs at -40 C (make crossings, doc/crossings.md)
   * - R8
     - One minimum-length pull-up leaks 20 to 23 nA at ff_hot, so 256 cells draw 5.1 to 5.9 uA against 2 uA.
     - serious
     - Long pull-ups, with the length fixed from a single-cell leakage run at ff_hot.
     - single-cell leakage run recorded in the failure notes; standby row
   * - R9
     - With 0.42 um pull-downs the Vt sigma is about 55 mV and a 450 mV write-margin mean leaves 259 mV at minus 3 sigma.
     - serious
     - Pull-downs and write access devices at least 0.55 um wide. Means target 500 mV (write) and 400 mV (SNM).
     - snm and write_margin at every corner, 30 samples
   * - R10
     - A command bench runs once a sample, so a sample that re-trims itself passes by construction.
     - serious
     - Each sample first repeats the search with mismatch switched off (MC_MM_SWITCH = 0) to get the corner's code, then measures its own draw at that code.
     - sense_margin_mismatch row; each sample prints the code it used
   * - R11
     - A trim bench with one column missed the worst crossing of the 16 columns that share sae.
     - moderate
     - The trim bench holds 16 column instances on the real wordline wire and takes the latest crossing.
     - trim bench prints the column that crosses last
   * - R12
     - A pattern that read each row right after its own write never saw a write disturb a row already written.
     - moderate
     - Row k+1 is read while row k is written with the inverse, then a final read pass.
     - macro bench pattern (52 cycles)
   * - R13
     - The macro run's cost was a guess, and faults rerun rows at every corner.
     - serious
     - The macro run is measured and the CI time is counted in macro runs. Faults aim at short benches.
     - README, CI section
   * - S1
     - The trim bench left out the port timing that ends the read, so a replica wordline that rises early or a read cut short at code 7 goes unseen, and the search could reject every slow die with all rows met.
     - serious
     - The trim bench holds the transistor read timing with its replica wordline driver, driven only from clk, ren, raddr and trim, and runs consecutive reads at every code, code 7 included.
     - trim bench at every corner
   * - S2
     - A stale or stuck BIST pass flag gives an all-pass log down to code 0, which the plan's search turned into code 1, a code that was never really tested.
     - serious
     - The search rejects a log in which code 0 passes, since code 0 reads wrong on every good die. Accepting bist_start must clear bist_done and bist_pass, and the tester must see bist_done low, then high, before it reads bist_pass.
     - trim search unit test with an all-pass log; bist bench checks that bist_done and bist_pass are low in the cycle after a second start; the tester loop (benches/bist/tester_tb.sv) reads bist_pass only after bist_done low, then high, and a controller copy that keeps its flags gets no log line (tests/test_model_records.py)
   * - R14
     - A read stack of about 100 uA makes the data crossing at ss_cold 0.28 to 0.40 ns while the code-0 path keeps its fixed 0.58 ns, so code 0 reads right unless m_f is above 240 ps, and the search rejects every such die.
     - serious
     - The read stack first grew by width, from 0.42/0.60 to 0.55/0.60, and then to 0.65/0.40, the widest that the pitch holds with a shorter gate at 0.79 times the area (104 uA at tt, 75 uA at ss_cold, 47 uA at fs_hot for one stack), and the replica stacks follow it. Code 0 no longer waits on the replica bitline: an a21o lets the replica wordline itself fire sae at code 0, so code 0 reads wrong however strong the stack is. In the trim bench its sae comes 70 ps (ff_hot) to 148 ps (fs_hot) ahead of the latest crossing, at least 165 ps short of m_f. The replica bitline carries the drawn column's extracted wiring and the sae driver carries all 16 latches.
     - trim bench at every corner prints the margin and pass at code 0 and the first failing code; macro read access at every corner
   * - R15
     - A mismatch sample loses delta, the extra delay of its latest crossing, from the m_f plus one step that the search guarantees. The margin at the last passing code overstates m_f by up to one step.
     - serious
     - m_f + step must be at least 150 ps + delta at ss_cold. m_f comes from a bisection on one column. Every sample prints its latest crossing, the corner run prints the same reads without mismatch, and `trim_bench.py deltas` gives each sample's delta and their mean plus 3 sigma.
     - sense_margin_mismatch, 20 samples at ss_cold; trim bench prints m_f, the step, m_f plus the step, each sample's latest crossing and the corner's reference crossing
   * - R16
     - The CI table did not add up. Each sample repeats the corner's search, so 20 samples on the first deck cost about 100 CPU minutes, and a cheaper search used only in the samples could pick another code.
     - serious
     - A reduced trim deck simulates only what sets the read timing, and a make target compares it once with the full deck. The samples no longer repeat the search. Each reads at the code recorded for its corner, and the corner run's code is held equal to that record by the recorded_code row, so no sample can read at a code that its corner's search did not pick.
     - README, CI section (measured costs and the whole run's wall time); make trim-compare; recorded_code at ss_cold
   * - R17
     - With the column drawn, the trim bench still simulated the schematic column, which it included by path, and the replica kept a wire estimate that the data bitline no longer had, so the replica stopped tracking.
     - serious
     - Every bench takes the column from the configuration's cell list, so the macro and trim benches simulate the extracted column. The replica bitline carries the extracted data bitline's wiring capacitance, both bitlines' capacitance are printed, and the wordline, sae and control wire estimates that the drawn column holds are gone from the level above.
     - macro and trim benches on the extracted column; trim bench prints data_bitline_ff and replica_bitline_ff
   * - R18
     - At fs_hot the default code 3 had 237 ps of margin against an m_f of 235 ps, but the margin came from a 50 ps step that reads 20 to 55 ps high. At a 10 ps step code 3 reads wrong at fs_hot with no mismatch.
     - serious
     - The trim deck runs at a truncation-error tolerance of 1 with its 50 ps cap, within 6 ps of a 10 ps run at fs_hot. The default code became 4, the lowest that read right at every corner at that accuracy. With the stronger read stack of R22 it is now 2. Its guard, margin less m_f, is held to the mean plus 3 sigma of delta (136 ps, from the ss_cold samples with every deck starting the dummy register in one state) by the default_guard row, which code 2 meets at every corner (144.2 ps at ff_hot in the trim bench, clean-clone CI run of a0a0ea0). fs_hot gets ten mismatch samples at the default code.
     - make step-check (trim and guard benches at tt, ss_cold, ff_hot and fs_hot); default_guard at every corner; default_code_mismatch, 10 samples at fs_hot
   * - R19
     - The macro bench ran at a 100 ps step where sae lands 100 to 240 ps late, more than the default code's guard, so its errors row passed whether or not the latch read right.
     - serious
     - The macro deck keeps its 100 ps cap at a truncation-error tolerance of 1, which at fs_hot lies within 1 ps of a 25 ps run and within 7 ps of a 10 ps run for 1.7 times the old run's time. It prints every read's sae lead and the smallest for reads alone and reads beside a write.
     - make step-check (macro bench at tt, ss_cold, ff_hot and fs_hot); sae_lead_alone_min_ps and sae_lead_beside_write_min_ps at every corner
   * - R20
     - The trim pins reached the decode unclocked, so a change from 3 to 4 during a read could pass through code 0 and fire sae about 0.2 ns early.
     - moderate
     - Three flip-flops in the read timing take the code at the clock on their own clock buffer. The datasheet gives the pins' setup and hold.
     - trim_change bench at every corner, changing the pins at every phase of a read; the fault trim_bit_unregistered
   * - R21
     - A mismatch sample times its columns against a trip point from a spare sense stage with its own draw, and leaves out each column's own sense offset.
     - moderate
     - Each column is timed by its own sense stage. After a sample's reads the same deck, on the same draws, ties every bitline to one source and sweeps it 120 mV either side of the spare stage's trip point; a column's trip point is its bitline's level where its own sense_out crosses mid-supply, and the sample's margin and latest crossing, so its delta, are taken against those. The corner run's reference reads are timed the same way. Built, the sweep showed that the spare stage itself tripped 15 to 42 mV below the drawn one, since the schematic drew the sense PMOS as one 5 um device where the layout has four 1.25 um fingers; the schematic now draws the fingers (Design failures, section Schematic sense stage tripped below the drawn one).
     - sense_margin_mismatch (20 samples at ss_cold) and default_code_mismatch (10 samples at fs_hot), each sample printing its columns' own trip points and the margin against the spare stage's (own_trip_low_mv, own_trip_high_mv, spare_trip_margin_ps); reference_own_trip_low_mv and reference_own_trip_high_mv from the corner runs at ss_cold and fs_hot
   * - R22
     - A guarded default code adds a step, and with today's read current even perfect tracking leaves about 3.55 ns at ss_cold, so 3.3 ns cannot be met by the sae leg alone.
     - serious
     - The read stack went to 0.65/0.40 (1.86 times the current), code 0 got its own path from the replica wordline, a small stage 0 sets code 1's margin, and the row decoder, which both ports use, and the replica's copy of its path went one size up. The default code is now 2. The macro's read access at the default code is given in the README's section Read path, with the three recorded changes in the failure notes (section Read access over the stage's targets).
     - README, read path at every corner; macro read access at every corner
   * - R23
     - An enable sped up on its own would leave the address complements about 0.05 ns ahead of it, so an old row's wordline pulses.
     - serious
     - The enable gains speed only in what it shares with the address path. The macro bench prints the enable's start behind the settled address complements at every corner.
     - address_to_enable_guard_ps from the macro bench at every corner; address_settled_to_ren_en_ns from the timing bench in make crossings
   * - R24
     - A replica given extra load in stage 4 and redrawn with a data column's load in stage 5 crosses about 0.23 ns earlier at fs_hot and puts the default code below m_f.
     - serious
     - The replica's load is a designed ratio to the data bitline, drawn from the same cells (stage 5). The trim bench prints the ratio now. The replica's twelve load stacks keep their gates at vss like unselected rows, so their middle nodes no longer join the replica bitline in a read, and twelve gates with their drains at vdd keep rwl_rep's load at sixteen gates.
     - replica_load_ratio from the trim bench at every corner; the whole-extraction row of stage 5 at tt, ss_cold, ff_hot and fs_hot
   * - R25
     - The stock flow's defaults remove and resize buffers and add a clock tree and tie cells, so the self-timed delay chains collapse and the routed logic no longer matches what the benches simulate.
     - serious
     - Stage 5: every instance and net is kept through the flow, and LVS matches the routed block to the simulated netlist.
     - stage 5, LVS of the logic block and of the top
   * - R26
     - Waking from sleep, unreset write registers and the delay chain can write random data into a retained row, and sleep inside a write window collapses the wordline driver.
     - serious
     - Stage 6: sleep only at an idle edge, registers and state latches held cleared until a clock after the supply is good, wordlines clamped from the always-on supply.
     - stage 6, a wake bench at every corner
   * - R27
     - Finer steps, the whole-macro extraction and the modes' benches would cost 700 to 950 CPU minutes against 480 in an hour on 8 cores.
     - serious
     - Accuracy is bought with the truncation-error tolerance, not a step cap. The mismatch samples read at their corner's recorded code instead of repeating the search, and signoff gets eight jobs, since only the five macro runs need 3.5 GB. The README holds this stage's CPU table. Device bypass in the read and macro decks, one reference run a corner for the mismatch samples in place of one a sample, and a shorter model port deck brought the clean-clone run of cf99e5a to 49.5 minutes and 301 CPU minutes, from 68.6 minutes and 424 for c9f6146.
     - README, CI section (this stage's table and the measured wall time of its clean-clone run)
   * - R28
     - With read before write the write starts after sae, which at ss_cold and code 7 is about 4.0 ns, and the write window then ends past the clock's fall.
     - moderate
     - Stage 6: the write window is timed from sae with a bounded length and ends before the next edge less the precharge's time.
     - stage 6, the mode bench at code 7 at ss_cold
   * - R29
     - A target on the spread of the margin alone is broken at code 0 already, because the steps follow logic speed and the crossing follows the NMOS stack.
     - moderate
     - The target is the spread of the guard at the default code over the five corners, 150 ps or less. The guard bench prints the guard at every corner. At the default code 2, with the 0.65/0.40 stack, the small stage 0 and the replica column and row drivers drawn, the spread is 135.9 ps (158.3 ps at ff_hot to 294.1 ps at ss_cold, clean-clone CI run of eacbe3b); before they were drawn it was 124.8 ps (clean-clone CI run of a0a0ea0), and at code 4 with the old stack and the replica's load stacks held off their wordline 149.9 ps.
     - default_guard_ps of the guard bench at every corner; python3 scripts/guard_bench.py guards RUN/spec/guard CORNERS
   * - R30
     - In the drawn column the read bitline couples 2.18 fF to WBL and 3.03 fF to WBLB, and one of them falls inside every write's read window, so a read beside a write crosses earlier than a read alone.
     - serious
     - The trim bench, which sets the default code, times reads alone, and every read deck starts the dummy register low, so each read of ones comes at the later of the register's two phases (the margin differs by 1 ps or less between them). The macro bench prints the sae lead of reads alone and beside a write, and how far a bitline that reads a zero beside a write stays above the trip point. The bitcell now draws a supply track in metal 2 between the read bitline and each write bitline, and the extracted coupling fell to 0.29 fF to WBL and 0.68 fF to WBLB, most of it outside the array. Reads beside a write now lead reads alone by -1.9 to +2.8 ps (clean-clone CI run of b232642), against 48 to 98 ps before.
     - rbl_to_wbl_ff and rbl_to_wblb_ff from the trim bench; sae_lead_alone_min_ps, sae_lead_beside_write_min_ps and rbl_high_headroom_min_mv from the macro bench at every corner
   * - R31
     - CI took 56.8 minutes on the CI machine and 60.7 on a 24.7 GB machine at six jobs, and runs spread by about a fifth. Five macro runs of 4.05 GB fill the memory, so stage 6's whole-extraction deck cannot overlap them and adds its length at the end.
     - serious
     - The README holds each stage's table of CPU minutes and peak memory for every run. The two replica faults, which ran the model bench at five corners in a row (13 to 16 minutes), are aimed at the guard bench and took 5.8 and 6.0 minutes, and the faults 7.9 minutes in all against 13 to 16. No row, corner, sample count or accuracy was given up. The whole run took 54.9 minutes on the clean clone of eacbe3b, the rows 46 of them, about their CPU time over seven jobs. Less memory per macro-sized run is not built: ngspice holds a copy of every model bin for each kit MOSFET instance (48 bins of nfet_01v8), and the macro's 5380 instances are the circuit.
     - README, CI section (table and the clean-clone wall time of each run); ci_time in the pending list while the run is over 50 minutes
   * - R32
     - The guard at ff_hot is 143.8 ps against 136 ps, less room than the 10 ps accuracy held, and ff_hot is not in the step check. A drawn predecoded line on the data path that the replica's copy does not carry takes more than that room.
     - serious
     - The step check covers ff_hot, where on the drawn leaves the guard is 157.8 ps at a quarter step against 158.3 ps at the bench's step. Every wire that the drawing adds is budgeted from the floorplan at ss_cold and ff_hot before it is drawn (doc/wire_budget.md): drawn to its rules the guard moves by +2.1 ps at ss_cold and +0.8 ps at ff_hot, and the predecoded lines, the largest term, must be drawn alike on the data path and on the replica's copy. rwl_rep is driven by the same drawn row driver as a data row. The trim delay line and sae driver are to sit beside the replica (stage 6).
     - make step-check at ff_hot (README, section Time step); guard bench at every corner
   * - R33
     - With capacitance-only extraction a long row wire is one node, so a wordline on li1 or poly (about 100 ps across 78 um of li1) would look as fast at the far column as at the near one.
     - moderate
     - Long row wires run on metal 1 or above, with poly only as gate stubs (the drawn column's wordlines are on metal 3, rwl_rep runs on metal 2 in the replica). The row driver's bench prints the R and R times C of the read wordline that it drives, and the replica's bench those of its bitline track from the kit's sheet resistance, since the extraction gives no R.
     - row_driver and replica_column configurations (wordline_wire_ohm, wordline_rc_ps, and the replica bench's track R and R times C)
   * - R34
     - The replica column held the trim decode, the delay line and the sae driver, and the row decoder the predecoders, while the drawn leaves will hold neither, so LVS of the drawn leaves would fail and sae and the predecoded lines would go undriven.
     - moderate
     - Both blocks are split along the layout's cut: replica_column (stacks, precharge, keeper, sense stage, the twelve gates on rwl_rep) and replica_timing (trim decode, code-0 path, delay line, sae driver), predecoder and row_driver (the last NAND2 and the wordline driver of one row), with row_decoder placing one predecoder and 16 row drivers. On the split netlists, before any leaf was drawn, the macro bench at tt printed every figure of the clean-clone CI run of 85b0f5f to the last digit, and so did the model bench at tt, and the trim bench at ff_hot every figure but the replica bitline's capacitance (37.84 against 37.74 fF), since its deck had left the replica's sense_out without the delay line's gates; the deck now keeps them. The replica column and the row driver are then drawn, DRC and LVS clean, and every bench simulates them extracted.
     - signoff/replica_column.toml and signoff/row_driver.toml (DRC, LVS); the split-netlist runs of 2026-12-26 (README, section CI)
   * - R35
     - The stock flow gives each constant load its own tie cell and inserts antenna diodes in global route, so the routed logic no longer matches the netlist that the benches simulate.
     - moderate
     - Stage 6: each constant input has its own tie cell in the hand netlist, tie-fanout and antenna repair are off, antenna violations are cleared by layer choice, and the flow script compares instance counts before and after, beside LVS.
     - stage 6, LVS of the logic block and the instance count (pending)
   * - R36
     - The production search accepted a pass log that goes on after its first failing code when its last line repeats the failing line.
     - minor
     - The first failing line must be the log's last line by position.
     - trim search unit tests on two such logs
   * - R37
     - Benches took the kit's cell netlists, without junctions or cell wiring, so the logic ran about 20 % fast and the model agreed with it.
     - serious
     - Kit cells simulated as extracted layouts; trim stage without buf_1; corner files retyped.
     - committed_model_agreement; guard, trim, macro benches
   * - R38
     - The datasheet rated rdata into any cell input and gave trim pins a window without margin over its measurement.
     - moderate
     - rdata rated into one inv_1; window with margin at every corner.
     - trim_change sweep, five corners
