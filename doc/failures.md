# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs of the benches named.

## Read stack far too strong
The first-cut read stack (0.84/0.15 for both devices) drew 238 uA at tt, six times the planned 40 uA, and even 0.42/0.15 drew 108 uA. That would discharge RBL in a few tens of picoseconds and leave the replica no room to lead the data. Both read devices are now 0.42/0.60, which gives 40.4 uA at tt, 32.5 uA at ss_cold, 23.4 uA at fs_hot (the slowest), 42.5 uA at sf_cold and 49.6 uA at ff_hot (one cell, no mismatch).

## Pull-up leakage fixes the pull-up length
A single-cell run at ff_hot (1.98 V, 85 C, schematic, no mismatch) counted the supply and all three bitlines into one cell with both wordlines low:

| pull-up L (um) | cell total, q=0 / q=1 (pA) | off pull-up (pA) |
|---|---|---|
| 0.15 | 3719 / 3721 | 3675 |
| 0.35 | 46.5 / 48.7 | 1.40 |
| 0.40 | 44.5 / 46.6 | 0.38 |
| 0.45 | 43.5 / 45.6 | 0.14 |
| 0.50 | 42.8 / 44.9 | 0.06 |

At minimum length the pull-up alone leaks 3.7 nA, so 256 cells would take about 1 uA of the 2 uA limit. From 0.35 um on, the off nfets dominate (pull-down 12.9 pA, write access 15.2 pA, read access 4.3 pA). We chose 0.40 um, which stays clear of the short-channel knee and keeps some SNM that longer devices give up.

## Write-margin DC sweep landed on either branch
A DC sweep of the write bitline reported 1589 mV at tt. signoff runs ngspice with ngbehavior=hsa, under which each sweep point is solved afresh, so the latch settled on either branch. The bench now writes a known state and ramps each write bitline down over 800 ns in a transient. The flip lags the static trip by 4 to 9 mV (against an 800 us ramp on six samples), which lowers the figure slightly on the safe side.

## Failed write-margin measure printed the other side
When one flip measure failed, its vector was left undefined and the deck printed the other side's value as the margin. Each flip point now starts at -1, and a failed measure ends the run with an error line and no figure.

## Floating forcing source gave identical SNM half-curves
The first SNM bench forced q and qb through one source floating between them, which set only their difference, so both half-curves came out the same. Each node is now forced by its own ground-referenced source through a resistor that `alter` opens or closes, so both halves come from one instance with one mismatch draw.

## Macro run far too slow
The first 50 ns of the macro bench took about 9 minutes, so the 532 ns pattern would have taken well over an hour. The deck ran the transient twice (an `.tran` line and a `run` in the control section, since batch mode runs both), and its 20 ps print step capped the internal step at 20 ps. The deck now runs one `tran 100p` from its control section, and the configuration uses KLU, which alone halved the time of a 20 ns slice.

## dlygate4sd3_1 stops ngspice at ss_cold
A delay built from sky130_fd_sc_hd__dlygate4sd3_1 stopped ngspice at the start of the ss_cold run with a model error on the hvt PMOS bin that the cell uses (W 0.42, L 0.5). It is the only cell here in that bin, so the port timing uses clkdlybuf4s50_1 and dlygate4sd1_1 for its delays instead.

## Read start pulse too narrow to set the read state
With a 0.15 ns delay into the XOR edge detector, the start pulse on a rising start was only 66 ps wide and did not set the first read-state latch (a21oi and nor2), so every other read was lost. With a NAND latch and a 0.2 ns delay the set input dipped for only 60 to 120 ps and no read started at all. A clkdlybuf4s50 delay gives a 0.3 ns pulse at tt, which sets the latch at every corner.

## Read start too slow
Clock to far-end read wordline was 1.31 ns at tt with the a21oi and nor2 latch followed by a buf_4. A NAND latch that drives ren_en and rpre_b directly brought it to 1.18 ns. Larger decoder gates saved only 15 ps and were not kept. The figure is still 0.25 to 0.36 ns over the plan's budget for this step, which the read access figure absorbs.

## Write drivers too close behind the wordline
wdrv led wen_en by only 0.23 ns at tt, less than the drivers need to pull the low write bitline down. A dlygate4sd1 in the lead delay gives 0.32 ns at tt and 0.50 ns at ss_cold.

## Edge gaps moved with the simulator's tolerance
With reltol at its default of 1e-3, gaps between control edges in the timing bench moved by up to 0.12 ns (write wordline low to write precharge on read 0.04 ns instead of 0.16 ns at tt). The same held in the macro bench, where edges moved by up to 0.2 ns over a 60 ns slice. With reltol=1e-4 the timing bench matches a run with a 20 ps step within 10 ps, but the macro slice took 1.8 times as long, which put a macro run near 25 CPU minutes and the whole sign-off run past CI's two hours. The configuration therefore sets reltol=3e-4, at 1.3 times the default run time, where edges in the macro slice lie within 30 ps of the reltol=1e-4 run. The timing bench keeps its own reltol=1e-4.

## Sign-off runs killed for lack of memory
The first whole sign-off run lost three of its five macro runs to the kernel's out-of-memory killer. Each macro-sized ngspice run holds about 3.4 GB whatever it saves (a 2 ns run of the macro reached the same peak), and signoff starts one run per core, so eight of them and the other benches passed 24 GB. The Makefile now runs signoff with at most five jobs.

## Trim bench missing a standard cell
A whole sign-off run failed the trim bench at every corner with "unknown subckt ... sky130_fd_sc_hd__o21ai_1": the replica's delay line had moved from a21oi to o21ai stages, and the trim bench, a command bench, gets only the cells that its `cell` list in `signoff/linebuf.toml` names. The list was rebuilt from the cells that the column, replica, decoder and read timing instantiate. It must be kept in step whenever those files change cells.

## Replica built from the old read stack
The replica stacks were first drawn at the bitcell's first-cut read stack (0.84/0.15), so the replica bitline fell five times faster than a data bitline. The replica cell now copies the bitcell's 0.42/0.60 stack and must follow any later resize.

## Keeper load slowed sensing
A half-keeper with L=6 put 21 fF on sense_out and slowed sensing by about 200 ps. L=2 (W 0.42) keeps 3 to 8 uA against a 22 to 46 uA read stack and holds RBL against the leakage of 16 cells.

## Code 0 read right at sf_cold
With an AND-OR delay line and a buf_4 sae driver, code 0 still read correctly at sf_cold (margin 278 ps against m_f 175 ps), because the path had extra PMOS-limited rising stages. The line now enters through OAI stages, sae is driven by an inv_8, the sense PMOS is 5.0 um wide and the delay cells were clkdlybuf4s25 (now buf_1, below). Code 0 then read wrong at every corner (the first cut's column bench and the trim bench).

## sae fell late at ss_cold, code 7
With the first delay line, sae fell 9.2 ns into the cycle at ss_cold and code 7, too late for the next read. Every stage is now also gated by sense_out, so sae falls as soon as the replica bitline is restored, 5.3 ns after the replica wordline rises.

## Column bench stopped at a trim change
With trapezoidal integration the first cut's column bench stopped at ss_cold with a time step too small at the change from code 4 to code 5. The bench sets Gear integration after its last `reset`, since `reset` drops options set before it. A 50 ps maximum step also gave a trim step 20 % too large, so that bench runs at 20 ps.

## Open points in the read path
- The sense trip point is below mid-supply at the cold corners (769 mV, 47.5 % of vdd at ss_cold, and 717 mV, 44.2 % at sf_cold, trim bench), against the plan's trip point above mid-supply. The cold PMOS threshold sets it, and a long NMOS moved it by only about 10 mV.
- m_f is above 150 ps at every corner but ff_hot (125 ps in the clean-clone run of cce43ad), and 280 ps at ss_cold, so a 150 ps margin alone does not promise a correct read. The search's rule of one guard step above the last pass is what sets the code.
- The sae wire used to be modeled only in the old column bench. It is now the metal3 strip of the drawn column, which abuts from column to column, so the macro and trim benches carry its extracted capacitance.

## Bitcell layout rule failures
The first bitcell drawn in layout/column.tcl failed Magic's DRC in four places, each fixed in the script:
- The N-well tap sat too near the cell's top edge, where the cell's own N-well stops, so the well did not enclose it. The tap moved down to y = 2.79 um.
- The write wordline's poly contact pad, drawn tall, came within 0.195 um of the read stack's gate contact pad (poly.2). The pad now runs along x.
- The N-tap's local interconnect was 0.14 um from the vdd local interconnect (li.3). The two are now joined.
- The right write access device's contact pad was 0.19 um from the read stack's gate (poly.2). The latch diffusion moved 0.02 um left.

## Column assembly
- The read precharge cell's N-well started 0.2 um above its bottom edge while the sense cell's N-well runs to its top edge, which left a notch under the 1.27 um minimum well spacing (nwell.2a). The read precharge's well now reaches its bottom edge, so the two wells merge.
- Sourcing the sense cell's part of the script inside a Tcl procedure made its size array local, and the script stopped. That part is now read at global level.
- Magic's findlabel needs a window and fails in batch, so the column reads the sense cell's sae and q label positions from its saved .mag file.

## Sense cell layout
- `save DIR/rbl_sense` renamed the cell to the whole path, so the GDS structure carried the folder name. The script now sets the cell's file path with `cellname filepath` and saves under the plain name.
- A gate contact helper that defaulted its local interconnect to y = 0 would have shorted the gate to the cell's bottom row. It now defaults to the contact's own extent.

## Extracted read bitline heavier than its estimate
The schematic column estimated 7.2 fF of read bitline wiring (48 um at 0.15 fF/um). The drawn column's rbl carries 20.8 fF of wiring: 9.0 fF to the rails (6.7 fF of it to vdd), 5.2 fF to the two write bitlines that share the metal2 track pitch, 3.7 fF to the 32 wordlines that cross it and 3.0 fF to other nets. The replica bitline, which is not drawn, now carries the same 20.8 fF, so that the replica keeps tracking the data bitline.

## SNM sweeps converged only by stepping
The SNM bench's DC sweeps reached most points through gmin and source stepping: 60 samples at tt logged 21,866 gmin-stepping and 19,248 source-stepping starts and one operating point that fell back to a transient, and a run took about 25 s. Each sweep is now a 92 us transient ramp of the same forcing source, so every point starts from the last, and a `.nodeset` gives the first operating point its state. 600 runs at every corner and temperature then logged no stepping and no fallback, a run takes about 0.6 s, and every SNM figure of the 60 tt samples moved by 0.1 mV or less. A 920 ns ramp read 0.6 mV low, 92 us matched DC. `linearize` left the two half-curves' sweep values a few 1e-15 apart near zero, which the post-processor's exact comparison refused, so it now compares them within 1e-9.

## Write-margin time step
An 8 us write-margin ramp with a 10 ns step read up to 97 mV high at sf_cold. Just below the trip, with the wordline open, the cell has a real intermediate stable state (q = 0.780 V, qb = 0.683 V with wbl at 0.80 V, sf_cold, -40 C, one sample), and a large step jumps past it. The bench keeps its 0.2 ns step, which agrees with 0.1 ns and 0.05 ns within 0.2 mV on the affected samples. Only the top of the ramp, above any flip, was cut.

## Read path after the predecoder copy was removed
Removing the predecoder copy from the read enable path, and moving the read registers and the dummy register to dfxtp_2 behind a clkbuf_4, brought clock to ren_en at ss_cold from 1.20 ns to 1.04 ns (timing bench) while the enable still reaches the predecoder 0.24 ns after the address complements settle. In the first macro runs after the change, the read state latch powered up set at ss_cold and fired one read of row 0 in the first cycle, with ren low. The replica cleared it within the cycle. The macro bench's unselected wordline figure now leaves out the first cycle after power-up, since this is no address race, and the read state has no reset.

## Default trim code moved by the drawn column
With the trim step cut from about 240 ps to 130 to 160 ps at tt (a buf_1 in each stage in place of clkdlybuf4s25_1), the default code 2 read row 10 wrong at ss_cold in the macro on the extracted column (8 errors, one read), and the trim bench showed code 2 failing at tt, ss_cold, ff_hot and fs_hot. The drawn column's read bitline carries 35 fF in all, where the schematic column had about 26 fF. The default code is now 3, the lowest that reads right at every corner with at least 150 ps in the trim bench. For a while the trim deck still carried the wordline, sae and rpre_b wire estimates on top of the extracted column (below), which made code 3 fail at fs_hot and the macro runs were made at code 4. A replica with two stacks on in place of four, tried while the estimates were still counted twice, raised every corner's margin at code 0 by 120 to 310 ps but left code 0 only 62 ps short of reading right at sf_cold, and was not kept.

## m_f bench driven too weakly
The m_f bisection first drove sae through a buf_2 into the sae of 16 columns. At sf_cold the 0.4 ns pulse that clears the latch reached only 0.96 V, so the run stopped with the latch holding a one, and at the other corners the slow edge clocked the latch late and made m_f look up to 100 ps smaller than the search's pass and fail showed. sae now comes from an inv_8 like the replica's sae driver, behind a buf_2, with a 0.6 ns clearing pulse.

## Trim bench time step
With a 100 ps maximum time step the trim bench's margins at ss_cold came out 100 to 240 ps larger than with a 10 ps step and moved by up to 40 ps from run to run, the step figure too. The bench now runs at 50 ps, at the same cost, and is still 20 to 55 ps optimistic against 10 ps. A 20 ps step would close most of that gap at about 1.75 times the CPU time.

## Trip point moved with the run's length
The trip point came from a spare sense stage on a ramp as long as the run, so it read 745 mV in the 182 ns search run and 706 mV in a 62 ns sample run at ss_cold. It is now a DC sweep of the spare stage.

## Read just after a code change crossed late
A read right after the trim code changed crossed 75 ps (tt) to 130 ps (ss_cold) later than the next one, which would have biased each sample's delta. A sample now reads in the same order as the search: zeros at the code above, then ones and zeros at the corner's code.

## Reduced column from leaf cells missed the extracted loads
A first reduced column built from leaf cells and the extracted read bitline's capacitance left out the extracted loads on rwl, rpre_b, sae and the sense nodes, and its margins were 125 to 227 ps off the full deck's. The reduced column is now cut from the netlist's own column: rows 0 and 15 and the periphery whole, the other rows' read stacks with their storage nodes tied to the rail they hold. The full deck's `.ic` lines also failed on the extracted column, whose nodes are named xcell0_q rather than xcell0.q, so node names now come from the netlist.

## Wire estimates counted twice after the column was drawn
After the linebuf top had dropped them, the trim deck still added 4.6 um of wordline wire a column, an 80 um sae wire and a lumped rpre_b wire estimate on top of the drawn column's own strips in its extracted netlist. It now adds only the replica wordline, which the columns do not hold, as the linebuf top does.

## Model bench: a DC sweep flipped a cell

The model's bitline current first came from a DC sweep of the read bitline. At ss_cold one point of the sweep (1.579 V) found a solution with the read cell flipped and the stack off, and the bench stopped on a current of the wrong sign. The sweep is now a 400 ns transient ramp from an operating point that holds the stored data, which converges at every corner. The ramp's own capacitive current is under 0.1 uA against 30 to 60 uA.

## Model bench: latch read from its power-up state

The model's latch run read a one, then a zero. At ss_cold the latch came up holding a one, so the read of ones never moved rdata and the bench stopped. A first sae pulse on the precharged bitline now latches a zero before the reads, as the trim bench's m_f run does.

## Model crossing early by 76 ps

The first model timed the bitline's fall from the wordline's 50 % point with the stack's full current, and crossed 76 ps ahead of the transistors at tt, which put its margin 100 ps high and its first failing code one below the transistors'. A stack whose current ramps up linearly removes the same charge as one switched fully on when its current reaches half, so the fall is now timed from the wordline's crossing of the voltage at which the stack draws half its current (1.36 V at tt, from a wordline ramp). The crossing then agreed within 10 ps at tt and ss_cold.

## Icarus and $isunknown

Icarus 13 returns 1 for $isunknown of a concatenation of known vectors, so the model returned X for every read. Each vector is now tested alone.


## Model bench stopped on a wrong read

The model bench stopped with an error when the transistors read wrong at the default code, which leaves no figure for a row to fail on. With the planted replica fault (eight replica stacks on), the transistors read wrong at tt (margin 128 ps against m_f 155 ps) while the model read right (177 ps), at fs_hot both read wrong, and at ss_cold the model read wrong while the transistors read right (`signoff sim` and a faults-only `signoff run`, model bench). The bench now prints whether each side read right, transistor_read_correct and model_read_correct, and leaves read_access_error_pct unprinted when either reads wrong, so the row fails for its missing figure.

## Tester loop ran past its first fail

In the first tester loop (benches/bist/tester_tb.sv) a `break` out of the loop over codes did not end the loop under Icarus 13, and with m_f set to 0.4 ns the pass log went on to codes 1 and 0 after code 2 failed. The loop now ends on a flag in its condition.

## Model's trim code one below the transistors' at ff_hot

On the tester loop's pass log, the model picks code 3 at ff_hot where the trim bench picks code 4 (`make model-records`, run of 2026-12-24 16:23 UTC, and the same on the clean-clone CI run of c6be2f6). The transistors fail code 2 by 7 ps (margin 118 ps against m_f 125 ps), and the model's margin there is 34 ps high: its bitline crossing is 58 ps early at ff_hot and 66 ps early at fs_hot, against 7 to 9 ps at tt and ss_cold. Not mended then; it stood in `signoff/pending` as `model_trim_code`. On the present read path the model picks the trim bench's code 2 at all five corners (`make model-records` on the tree of 54ed0df, 2026-12-26): code 0 fails on its own path in both, and code 1's margin clears m_f on the transistors by 22 ps (fs_hot) to 69 ps (sf_cold), more than the model's margin error, which is still high at the hot corners (at code 2, 24.7 ps at ff_hot and 39.6 ps at fs_hot).

## Schematic read access over the 3.2 ns budget

The architecture (section Budgets) asks for 3.2 ns or less on the schematic before layout; the first cut read in 3.78 ns at ss_cold. Three changes were made against it, each recorded above or in the design review:
1. The enable path lost its predecoder copy, and the read registers and dummy register moved to dfxtp_2 behind a clkbuf_4: clock to ren_en at ss_cold from 1.20 to 1.04 ns (timing bench; Read path after the predecoder copy was removed).
2. The read stack grew by width from 0.42/0.60 to 0.55/0.60 (40 to 54 uA at tt) to shorten the bitline's fall and m_f, with the replica stacks following it (design review, R14).
3. The trim step was cut from about 240 ps to 130 to 160 ps at tt, a buf_1 in each stage in place of clkdlybuf4s25_1 (Default trim code moved by the drawn column).

After them the schematic macro read in 3.62 ns at ss_cold at code 2 (`signoff sim`, schematic, before the column was drawn), 0.42 ns over the budget. On the extracted column at the default code 3 it reads in 3.64 ns at ss_cold (clean-clone CI run of cce43ad), 0.36 ns inside the 4.0 ns limit: 1.11 ns to the enable, 0.61 ns to the wordline, 1.43 ns to sae and 0.50 ns in the latch and output. Code 0's path must stay behind the data crossing plus m_f (285 ps at ss_cold in the clean-clone CI run of c6be2f6) at every corner (R14), and the default code sits three steps above it, so the sae leg cannot shorten by itself. The row stays in `signoff/pending` as `read_access_budget`, with its best figure.

## m_f bisection held CI past its hour

The clean-clone `.ci/run` of 964c141 passed but took 66.5 minutes of wall time on 8 cores, over CI's 60. The replica fault's five model runs took 18 minutes after every other check, two at a time, and in each model run and each trim corner run the m_f bisection took about 3.5 of 6 to 7 minutes: its eleven latch runs each simulated 15 idle reduced columns only to load sae and rpre_b. Those columns are now their capacitances on sae and rpre_b (the mean of the two rails' small-signal values, as the model's port deck takes them), and a bisection takes about 20 s. `make mf-compare` (2026-12-24, 19:00 UTC, headers and netlists of the `make model-records` run) gives m_f with the idle columns lumped 4.9 to 5.0 ps above m_f with them whole at tt, ss_cold, ff_hot and sf_cold and 9.9 ps above at fs_hot (225.0 against 234.9 ps), one or two steps of the bisection, on the side that asks for more margin.

## Default code 3 read wrong at fs_hot at a true time step

The trim bench ran at a 50 ps largest step with ngspice's default truncation-error tolerance (trtol 7) and put the default code 3's margin at fs_hot at 237 ps, 2 ps above m_f. At fs_hot with the step alone changed (`signoff sim`, extracted column, 2026-12-25), the margin at code 3 was 178 ps at a 10 ps step and 176 ps at 2.5 ps, against an m_f of 235 ps: code 3 reads wrong there with no mismatch at all. The 50 ps run read every margin 20 to 55 ps high, and m_f, from a 5 ps bisection, did not share that error. With trtol 1 and the same 50 ps cap the margins came within 6 ps of the 10 ps run's, and within 11 ps of the 2.5 ps run's, at 6.1 CPU minutes against 10.4 at 10 ps (trtol 2 stayed 10 to 18 ps high). The trim deck now runs at trtol 1, and the default code is 4, the lowest that reads right at every corner at that accuracy. Code 4's guard over m_f was then still short of the mean plus 3 sigma of delta at several corners, until the replica's load stacks were held off their wordline (section Model's sae line took the first read).

## Macro bench blind to a late sae

At its 100 ps step the macro bench put sae 100 to 240 ps late, so its errors row passed at fs_hot while a 10 ps run of the same deck read 128 bits wrong at code 3. A 10 ps cap costs about 70 CPU minutes a corner (72 minutes of wall time at fs_hot). The deck keeps its 100 ps cap at trtol 1, which shortens only the steps at edges. At fs_hot and code 4 (`signoff sim`, extracted column) sae's smallest lead over the latest bitline crossing was 349.3 ps for reads alone and 446.7 ps beside a write, and read access 2.848 ns, against 349.1 ps, 446.9 ps and 2.847 ns at a 25 ps cap with the same tolerance and 347.0 ps, 445.0 ps and 2.842 ns at a 10 ps cap with the default one. It took 35 CPU minutes against about 20 before. trtol 2 took 28 minutes but read access 12 ps later than the 10 ps run, and was not kept.

## Mismatch samples repeated the search

Each mismatch sample repeated the corner's search with mismatch off to learn the corner's code. At the accurate step a search costs about 6 CPU minutes, so 20 samples would have cost about 150 CPU minutes, nearly half of CI's hour. The corner's code is now recorded in the trim bench for the samples (code 4 at ss_cold), and the corner run prints its searched code less that record, which the `recorded_code` row holds at zero. A sample then ran the same three reads with mismatch off and with its own draw, and took delta from the two, at about 3.5 minutes a sample. The reads without mismatch are now made once in the corner run (section Delta follows the dummy register's power-up state).

## Trip point by a DC sweep in the macro deck

A DC sweep of a spare sense stage after the macro's transient cost about a second a point on the whole macro, so the trim bench's 0.5 mV sweep would have added about an hour. A high-gain source in its place ran away in the transient, and a slow ramp lagged the DC trip point by up to 21 mV at ss_cold. The spare stage now sits on the bench supply inside a slow integrating loop that holds its output at half the supply. It lands within 0.01 mV of the DC sweep at all five corners on a single stage.

## Read state latch halfway at power-up

In the clean-clone CI run of 466b7df the model bench stopped at ss_cold: its port deck, the read port with the columns as capacitances, came out of the operating point with ren_en at 0.68 V, halfway between the states of the read state latch, which has no reset. The latch resolved high 6 ns into the idle cycle and fired a read of row 0 whose sae was still high at the first real read, 12 ns in, so sae never rose in that read. Every read-path deck now starts with the port idle (`.ic v(ren_en)=0`, read_decks.PORT_IDLE). The trim bench at ss_cold moved by 2.7 ps or less with it, and the model bench then read ss_cold within 1.62 %. The macro bench, whose pattern starts with two idle cycles, has not shown it.

## Delta follows the dummy register's power-up state

Reads alternate by about 80 ps at ss_cold between the two states of the dummy register that times the read enable, and sae and the wordline move together, so the margin hardly changes. A mismatch sample and its mismatch-free run each took that state from their own operating point. In the clean-clone CI run of 466b7df five of the 20 ss_cold samples (1, 2, 10, 17 and 19) gave delta from -56 to -80 ps while their margins matched the others', which pointed to the other power-up state rather than to faster bitlines, and the same draw of the samples had given the 158 ps guard target earlier. Device bypass alone flipped the state in the model's read deck and moved every sae by about 40 ps.

Every read deck now starts the register low through its slave latch nodes (`read_decks.toggle_start`), which puts each read of ones at the later of the two phases. The sample reads at code 4 without mismatch, run by hand with the register started in each state at all five corners, gave margins within 1 ps of each other, while the latest crossing moved by 22 ps (ff_hot) to 85 ps (ss_cold). A sample no longer repeats its reads without mismatch either: the corner run makes that reference once (`reference_crossing_ps`), and `trim_bench.py deltas` takes each sample's delta against it. The 20 ss_cold samples then gave delta from -17 to +104 ps (mean 30 ps, sigma 30 ps), a guard target of 121 ps. After the replica change below, the same seeds drew other values for the data columns, since twelve more devices come before them in the draw, and the 20 ss_cold samples gave delta from -26 to +107 ps (mean 30.8 ps, sigma 34.8 ps): the target is now 136 ps. Twenty draws fix sigma to about 16 %, and the two sets of draws differ by about that much.

## Model's sae line took the first read

The model bench fitted sae's line over codes 7 to 0 with code 7 read first, and code 7 came 20 to 63 ps above the line that codes 1 to 6 follow within 1 ps. Read first at code 6, code 6 came 33 ps late at tt instead, so it is the first read after the idle cycle that is late, not code 7. The port deck now reads zeros once before the timed reads and fits codes 6, 4, 3 and 1, each read at both phases of the dummy register: the fit's residual at tt fell from 17.5 ps to 0.1 ps, and the model's read access moved within 0.75 % of the transistors' (0.96 % before). Code 0 still comes 13 to 31 ps above the line, on the side that reads wrong.

The first read is late in the replica. In the model's port deck at tt, with the replica's nodes saved, the replica bitline took 369 ps from rwl_rep to the sense inverter's trip in the first read and 331 ps in every later read at the same phase. All sixteen replica stacks share rwl_rep, so in a read the twelve load stacks, whose lower device is off, join their middle nodes to the replica bitline. After a long idle those nodes sit high, charged by leakage, and add their capacitance to the first discharge. Later reads find them low and share charge with the bitline instead. When rwl_rep falls, the same sixteen channels push the discharged replica bitline to -0.59 V, where the drain junctions clamp it, in every read. A data column has one access device on, and its unselected rows' gates stay low. The load stacks' gates now sit at vss, like an unselected row's, and twelve access gates with their drains at vdd keep sixteen gates on rwl_rep. In `signoff sim` runs of the trim bench on that replica the guard at code 4 moved from 154.4 to 140.0 ps at tt, 332.5 to 278.7 ps at ss_cold, 148.5 to 143.1 ps at ff_hot, 367.8 to 289.2 ps at sf_cold and 101.6 to 139.3 ps at fs_hot: the replica had crossed early by the charge that its load stacks' middle nodes took from it, which does not follow the read current. The guard now clears the 136 ps target at every corner, by 3.3 ps at fs_hot, and its spread over the corners fell from 266 to 149.9 ps. sf_cold's first failing code moved from 1 to 2 and its searched code from 3 to 4. In the model's port deck at tt the replica now crosses 333 to 334 ps after rwl_rep in every read, the first included, and its bitline dips to -0.20 V when rwl_rep falls.

## Read access followed the sense latches' power-up state

At ss_cold the macro bench with device bypass gave read access 3.676 ns, against 3.726 ns in the clean-clone CI run of c9f6146 without it, while every other printed time moved by 1 ps or less. The whole difference sat in the first read, the one after the longest idle, whose sae came 53 ps later than any other read's while the replica's load stacks shared its wordline (section Model's sae line took the first read). In the CI run the operating point had left bits 5 to 15 of rdata high, so five bits fell in that read, and a falling rdata is the slower edge (3.726 ns). With bypass the operating point left nearly every bit low, the first read only raised bits, and the slowest read was a later fall (3.676 ns). The worst read of the pattern thus hung on an arbitrary power-up state. The stimulus now starts every sense latch at the inverse of the first word read (`.ic` on the extracted latch's slave nodes, from scripts/gen_macro_stimulus.py), so every bit of the slowest read changes, half of them falling, and macro_post fails a run in which rdata did not start there.

## Read access over the stage's targets

The plan asks for 3.3 ns at ss_cold and 2.0 ns at tt at a guarded default code. At code 4 the macro read in 3.628 ns at ss_cold and 2.284 ns at tt (clean-clone CI run of cf99e5a). Three changes were made against it:
1. The replica's load stacks were held off their wordline (section Model's sae line took the first read): 3.726 to 3.628 ns at ss_cold and 2.327 to 2.284 ns at tt, against the clean-clone CI run of c9f6146.
2. The read stack went from 0.55/0.60 to 0.65/0.40 in the bitcell and the replica: 1.86 times the current at every corner (one stack with both gates and its drain at vdd: 104 against 56 uA at tt, 75 against 41 uA at ss_cold, 47 against 26 uA at fs_hot). 0.65 is the widest stack whose gate end stays inside the pitch, so the rest came from length, at 0.79 times the gate area (Vt sigma about 1.13 times). Code 0 now fires sae from the replica wordline, and a fixed delay before the sae driver sets code 1's margin (section Default code 2 short of its guard; two inverters at that time). The default code went from 4 to 2. In `signoff sim` runs of the macro bench on that tree, read access was 3.199 ns at ss_cold and 2.003 ns at tt, 3 ps over the tt target.
3. The row decoder, which both ports use, and the replica's copy of its path went one size up (NAND3 and predecode inverter, row NAND2 and wordline driver). In a decoder-only deck at tt this took 60 ps off enable to the far wordline. In the model bench the enable came 34 ps later, under the doubled load of the NAND3 inputs on ren_en, and its transistor read at tt and code 2 came 21 ps earlier (1.943 against 1.965 ns). With stage 0 then made an o21ai_1 in place of the two inverters, it read in 1.925 ns.

## Default code 2 short of its guard after the stronger stack

With the 0.65/0.40 stack and the code-0 path, code 1 failed and code 2 passed at every corner, but code 2's guard was 91.9 ps at tt, 92.3 ps at ff_hot and 100.0 ps at fs_hot (`signoff sim` of the trim bench). The 20 ss_cold samples gave a delta target of 123.5 ps, and the `default_guard` row holds 136 ps. Code 3 held the guard everywhere, but its spread over the corners was 179 ps against the plan's 150 ps. It would also have cost a whole step of read access: 124 ps at tt and 196 ps at ss_cold.

Three ways of adding a fixed delay to every code were tried in the trim bench at the five corners:
- A replica with two active stacks instead of four put code 1 over m_f at every corner, but the guard at code 2 spread over 170 ps.
- Two inv_1 before the sae driver added about 60 ps at tt, 50 ps at ff_hot and 95 ps at ss_cold. The guard at code 2 ran from 142.1 ps (ff_hot) to 265.8 ps (ss_cold). Once the decoder went one size up (section Read access over the stage's targets), the spread was 150.9 ps.
- Stage 0 as an o21ai_1, whose slow fall drives the sae driver, in place of the two inverters after an o21ai_2. In a deck of the stage and the driver alone this added 33 ps at ff_hot, 46 ps at tt and 75 ps at ss_cold, against 51, 74 and 138 ps for the two inverters. It was kept.

Code 1 now reads right at every corner, and code 0 alone fails. The guard at code 2 is 157.9 ps at tt, 265.4 ps at ss_cold, 143.8 ps at ff_hot, 241.8 ps at sf_cold and 186.3 ps at fs_hot, a spread of 121.6 ps.

The delta target fell less than the read current rose: 123.5 ps from the 20 ss_cold samples (mean 28.2 ps, sigma 31.7 ps), against 135.3 ps at the old stack.

## Read bitline shields 0.075 apart

The first drawing of the left shield ran as two parts on different supplies, 0.075 apart, to clear both the write bitline's via and the write word line's via. Metal 2 needs 0.14 between them, and Magic and KLayout both flagged it in every cell. The lower part now ends at 0.735, 0.14 below the upper one. The upper part starts at 0.875, so that it clears the write bitline's via pad corner by 0.14.

## CI lost a macro run to memory

The clean-clone CI run of 96afe56 ended in SIGNOFF ERROR: the kernel's out-of-memory killer stopped the macro run at sf_cold (exit code -9), so `func` and `read_access` had no value there. signoff ran five macro runs and three trim runs at once on eight jobs, as the Makefile's job count allowed. ngspice holds about 0.8 MB for each transistor instance with the kit's models (1000 inv_1 took 1.35 GB, 1000 bare nfets 0.8 GB), so the row decoder's larger cells took a macro run from 3.5 to 4.05 GB and a trim search from 1.7 to 1.96 GB. The Makefile now counts jobs from those figures, which gives seven on this machine. A read decoder sized apart from the write decoder would save about 270 transistors, 0.22 GB, in each macro run.

## Schematic sense stage tripped below the drawn one

The first mismatch samples timed by each column's own sense stage (next section) found the 16 columns of the reference reads at ss_cold, without mismatch, all tripping at 791.4 mV, against 768.9 mV from the spare sense stage that every bench had taken its trip point from. The schematic drew the skewed inverter's PMOS as one 5 um device and the layout as four fingers of 1.25 um, which netgen merges into one device, so LVS matched. The kit's model bins by a device's width: in a deck of the stages alone at ss_cold, four 1.25 um devices trip at 791.5 mV and one 5 um device at 770.1 mV (and one 5 um device with nf=4 at 827.9 mV, like neither). The schematic now draws four 1.25 um devices, as laid out; every other device of the leaves matches the extracted column one for one. The replica column, still a schematic, takes the same cell for its sense stage, so the replica now crosses at the level that its drawn copy will, and its three more devices, ahead of the data columns in the netlist, give the data columns' mismatch draws other values. The trip point moved up by 30.0 mV at tt, 21.5 mV at ss_cold, 18.2 mV at ff_hot, 14.8 mV at sf_cold and 42.0 mV at fs_hot (trim bench in `make model-records` on the tree of 54ed0df). Margin and m_f are timed from the same level, so both moved, and the guard at code 2 moved by -0.3 ps at tt, +3.6 ps at ss_cold, +0.4 ps at ff_hot, +4.9 ps at sf_cold and -8.0 ps at fs_hot, where m_f grew by 40.0 ps and the margin by 32.0 ps. The model's swing follows the spare stage, so its corner files were typed out again.

## Own trip points by a DC sweep of the whole read deck

A column's own trip point must come from the deck that reads, since a deck of its own draws its devices again. The first try tied every bitline through 1 ohm to one source after the reads and swept it from 0 V to the supply at 0.5 mV. Each point solves the whole trim deck, and most points of the first sweep fell back to gmin stepping, about 6 s a point, so 3240 points would have taken hours; the run was stopped. Alone, without the reads before it, the same deck's sweep took 0.7 s a point. The sweep now covers 120 mV either side of the spare stage's trip point at 10 mV: on one ss_cold sample the 16 interpolated trip points lay within 0.02 mV of a 1 mV sweep's, and the sweep adds about 10 s to a sample. The 16 columns of that sample, drawn before the schematic change above, tripped between 779.4 and 799.4 mV.

## Replica faults that no row caught

Both planted replica faults, four or all twelve of the replica's load stacks typed as active ones, stood as listed misses since the stage-4 read path: they move sae 66 and 92 ps earlier at tt, but the row they were aimed at, `model_agreement`, compares the model with the transistors, and the model takes its sae base from the same faulty replica, so both moved together (agreement 0.11 to 2.59 %). What the replica sets is the guard at the default code, which the trim bench judged, but a trim corner run takes 6 to 8 minutes and a fault reruns its row at every corner on one job. The guard now has a bench of its own: a trip point, a read of zeros at code 3, a read of ones at the default code 2 and the m_f bisection, 1.1 to 1.6 minutes a corner. With four load stacks active, the guard bench gave 91.1 ps at tt and 95.2 ps at ff_hot, against 157.4 and 143.7 ps without the fault, so `default_guard` (136 ps) now fails under either fault. The guard bench's figures lie within 2 ps of the trim search's margin at code 2 less m_f (267.1 against 269.0 ps at ss_cold, 0.2 to 0.5 ps apart at the other corners), since its read of ones comes second rather than fourteenth in its deck.

## Drawn replica crossed later than its schematic

The first drawn replica crossed 22 ps later than the schematic replica at ss_cold on its own bench (353.3 against 331.0 ps) and missed its row, which allows 20 ps. The schematic gives rwl_rep no wire inside the replica, while the drawing runs it down a metal 2 track (the free wbl track) to every gate that it drives: on the extracted replica at tt that track and its taps put 15.3 fF on rwl_rep, which cost 9.1 ps, and coupled 0.93 fF into the bitline, which cost 5.5 ps more. The twelve gate loads moved from slots 0 to 11 to slots 4 to 15, next to the rwl_rep pin at the top, which shortened the track, and the replica now crosses 16.4 ps later than the schematic at ss_cold (347.4 ps), 9.2 ps at tt and 7.9 ps at ff_hot (`signoff run signoff/replica_column.toml`). In the read decks the later replica moves sae later: in a guard bench run at the five corners with the drawn replica and the standard-cell row drivers (`signoff sim`, 2026-12-26), the guard at the default code grew by 24 to 47 ps, and with the row drivers drawn too it stands 14.6 to 27.0 ps above the schematic replica's (clean-clone CI run of eacbe3b). rwl_rep now carries more wire than a data row's wordline, so the replica runs late of the data by that track, which errs towards a larger guard and a longer read.

## Replica sense cell joined the data columns' sae

rbl_sense draws sae as a metal 3 strip across the whole pitch, which abuts the next column's strip. Placed unchanged at the end of the row, the replica's unused latch would have joined the data columns' sae, where the schematic ties it to vss. The replica takes a flat copy of the cell, replica_sense, with the strip cut back to a stub 0.355 um from the edge and tied to vss. The skewed inverter and every device are unchanged, so the replica still trips where the data columns do.

## Replica bitline short of a data bitline's wire

With the latch area of every slot left empty, the drawn replica's bitline carried 1.1 fF less wire than a data bitline (2.9 %), since the bitcell's latch straps under the bitline were gone. The slots keep those local-interconnect straps, tied to the rails, with no devices, and the replica's bitline now carries 37.05 fF against 37.62 fF for a data bitline at tt (1.5 % less) on the replica's own bench, and 0.984 times the data bitline's capacitance at ss_cold in the trim bench's capacitance deck, both from the two extractions.

## Drawn row driver over its wordline budget

The drawn row driver, sized as the nand2_2 and inv_8 that it replaces, takes the read wordline to the far column in 346.4 ps at ss_cold, against 340.2 ps: the 300.2 ps of the kit's netlists of those two cells plus the 40 ps that the read path gives the drawn wordline. The kit's cell netlists carry no wiring and no junctions, so the budget started from a driver faster than any layout of it: the kit's own layouts of the same two cells, extracted in the same deck, give 341.0 ps. Against those the drawn cell loses 5.4 ps, from about 1.0 fF of wiring on each input against 0.55 fF in the kit cells. The row stands in the pending list. The same driver now also drives rwl_rep, so the replica sees the same driver delay as a data row.

Once the replica column was drawn, a slip in the schematic no longer reached any bench, which simulates the extracted replica, so both faults moved into the replica's layout script: four of the held-off rows drawn as on stacks, or all of them with rwl_rep's track carried down to row 0. The first try of the second left the track where it was, so rows 0 to 3 had their access gates on a floating island of metal 2 and the transient's operating point failed at four corners; a fault that crashes its bench is no catch, so the patch now carries the track down as a designer drawing all sixteen on would. In the clean-clone CI run of eacbe3b the guard at tt, ff_hot and fs_hot fell to 111.5 to 113.0 ps with eight stacks and to 82.9 to 100.7 ps with sixteen, while the cold corners kept 206 to 216 ps, and both faults were caught, in 5.8 and 6.0 minutes.

## Trim search took a log that went on after its first fail

The production search checked that a pass log ends at its first failing code by comparing that line's code and result with the last line's, not by the line's position. A log that went on after the fail and ended on a copy of the failing line, such as 7 pass, 6 pass, 5 fail, 4 pass, 5 fail, or 7 pass, 6 pass, 5 fail, 5 fail, gave trim_code = 7 and exit 0. The code was still the one that the first fail sets, so no die took a wrong code, but a tester that wrote a broken log went unseen; the only test of such a log ended on a line unlike the failing one. The search now rejects any log whose first failing line is not its last line by position, and both logs stand as test cases (`tests/cases/trim/after_fail_repeats_fail.log`, `fail_repeated.log`).

## Logic simulated without its cells' junctions and wiring

Every bench took the sky130_fd_sc_hd cells of the port timing, read timing, predecoders and replica timing from the kit's cell netlists, which give each device its w and l only, with no junction areas and none of the wiring inside the cell. The whole logic of the read path ran fast, and the model, fitted to the same fast path, agreed with it within 2.5 %, so no row saw it. On a whole-macro deck at ss_cold the read took 3.179 ns with the netlists, 3.370 ns with the netlists given the layouts' junction areas and 3.980 ns with the kit's layouts extracted by Magic; for clkdlybuf4s50_1 at tt the kit's Liberty gives 0.474 ns rising, the netlist 0.396 ns and the extracted layout 0.515 ns. A row now compares the model with its committed corner files against the transistors, and on the extracted cells it failed at 18.9 % at tt and 20.6 % at ss_cold. Every bench now takes each kit cell that it uses as Magic extracts the kit's layout, capacitance only, as the drawn leaves are.

On those cells each stage of the trim delay line (o21ai_1, buf_1, inv_1) took 188 ps at tt and 311 ps at ss_cold, against 125 and 198 ps, so the guard at the default code doubled (357 to 606 ps, a spread of 312 ps) and the macro read at ss_cold took 4.008 ns, over the 4.0 ns limit. A stage is now o21ai_1 and inv_1: the guard bench gives 163.1 to 304.7 ps at the five corners, every one over the 136 ps row, and the model's corner files were typed out again from the trim and model runs on the extracted cells. On the present circuit the whole macro reads in 2.301 ns at tt on the extracted cells and in 1.909 ns on the kit's netlists (`signoff sim` of the macro, 2026-12-27).

## Trim setup and hold sweep ended before a slow capture

The trim_change bench's setup and hold sweep stopped 1.0 ns after its last clock edge. On the extracted cells the trim register's clock to output delay is 0.91 ns at ss_cold, so the failing end of the hold test had not yet reached the register's output when the run ended: at ss_cold it looked held and the bisection stopped, and at sf_cold the hold read 158.6 ps where it is 164.9 ps. The sweep now runs up to the next clock edge, 1.4 ns after the last one.
