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
A DC sweep of the write bitline reported 1589 mV at tt. signoff runs ngspice with ngbehavior=hsa, under which each sweep point is solved afresh, so the latch settled on either branch. The bench now writes a known state and ramps each write bitline down over 800 ns in a transient. The flip lags the static trip by about 5 mV, which lowers the figure slightly.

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
With an AND-OR delay line and a buf_4 sae driver, code 0 still read correctly at sf_cold (margin 278 ps against m_f 175 ps), because the path had extra PMOS-limited rising stages. The line now enters through OAI stages, sae is driven by an inv_8, the sense PMOS is 5.0 um wide and the delay cells are clkdlybuf4s25. Code 0 then reads wrong at every corner (column bench and trim bench).

## sae fell late at ss_cold, code 7
With the first delay line, sae fell 9.2 ns into the cycle at ss_cold and code 7, too late for the next read. Every stage is now also gated by sense_out, so sae falls as soon as the replica bitline is restored, 5.3 ns after the replica wordline rises.

## Column bench stopped at a trim change
With trapezoidal integration the column bench stopped at ss_cold with a time step too small at the change from code 4 to code 5. The bench sets Gear integration after its last `reset`, since `reset` drops options set before it. A 50 ps maximum step also gave a trim step 20 % too large, so that bench runs at 20 ps.

## Open points in the read path
- The sense trip point is below mid-supply at the cold corners (47.6 % of vdd at ss_cold, 44.6 % at sf_cold, column bench), against the plan's trip point above mid-supply. The cold PMOS threshold sets it, and a long NMOS moved it by only about 10 mV.
- m_f, the smallest margin that still latches, is above 150 ps at tt, ss_cold, fs_hot and sf_cold (175 to 310 ps, column bench), so a 150 ps margin alone does not promise a correct read. The search's rule of one guard step above the last pass is what sets the code.
- The 80 um sae wire from the replica to the 16 latches is modeled in the column bench but in neither replica_column nor the linebuf top, so the macro and trim benches drive sae without that wire load.
