# lark-linebuf

lark-linebuf is a 16-word by 16-bit SRAM macro with one write port and one read port, for the line buffer of an image sensor's pixel pipeline. It is built in SKY130 from nfet_01v8 and pfet_01v8 devices, with sky130_fd_sc_hd cells for its registers and timing logic, and runs at 100 MHz from 1.62 to 1.98 V over -40 to 85 C. Both ports sample on the rising clock edge. A read of the row that is written in the same cycle is undefined.

Each bit is an 8T cell: a 6T latch written differentially through two access devices, and a two-transistor read stack (0.65/0.40 um) on a single-ended read bitline, which a supply track shields from each write bitline. The latch never sees the read bitline, so read SNM equals hold SNM. A read is self-timed. A replica bitline with four always-on stacks, and twelve load stacks held off like unselected rows, crosses the sense trip point well ahead of any data bitline, and a delay set by a 3-bit trim code (lower is earlier) turns that crossing into the sense-latch clock, sae. Code 0 fires sae from the replica wordline without waiting for the replica bitline, so it reads wrong at every corner. The code is registered at the rising clock edge, so a change of the pins reaches only the next read. The default code on the pins is 2.

```
 clk  wen waddr[3:0] wdata[15:0]          ren raddr[3:0]        trim[2:0]
  |    |      |          |                  |      |                |
 +----------------------------------------------------------------------+
 | port_timing: port and trim registers, dummy register, sequencing     |
 +----------------------------------------------------------------------+
   | wen_en, wa        | wdrv, d/db, wpre_b   | ren_en, ra     | rpre_b   | rwl_rep, trim_q
 +-----------+ +--------------------------------+ +-----------+ +-------------+
 | write     | | column x16 (drawn): 16 bitcells| | read      | | replica     |
 | decoder:  |>| write precharge and driver,    |<| decoder:  | | column      |
 | predecoder| | read precharge, half-keeper,   | | predecoder| +-------------+
 | and 16 row| | skewed inverter, sense latch   | | and 16 row| | replica     |
 | drivers   | |                                |<----- sae --| timing      |
 +-----------+ +---------------+----------------+ +-----------+ +-------------+
                               v rdata[15:0]
```

The core's leaves are drawn in Magic, one script each, and extracted (capacitance only) into every bench that simulates them: the column (`layout/column.tcl`), the replica column (`layout/replica_column.tcl`), drawn from the column's own cells with replica stacks in place of bitcells, and the row driver (`layout/row_driver.tcl`), the last NAND2 and the wordline driver of one row in the bitcell's row pitch, which both ports' decoders place 16 times and the read timing once for rwl_rep. The logic stays schematic, with estimated wires where the drawn leaves do not hold them: the port timing, the predecoders and the replica's timing (trim decode, code-0 path, delay line and sae driver), which the stock flow will place. Its sky130_fd_sc_hd cells are simulated as Magic extracts the kit's own layouts, capacitance only, so each carries its junction areas and the wiring inside it (`signoff/parts/kit_cells.toml`). The wire budget of the drawing is in `doc/wire_budget.md`.

## Results

Figures come from the extracted leaves wherever a bench simulates them (macro, trim, guard, trim_change and model take the column, the replica column and the row driver extracted) and from the schematic elsewhere. The logic's sky130_fd_sc_hd cells are the kit's layouts extracted by Magic, with their junction areas and inner wiring, in every bench of linebuf.toml; the column, replica_column and row_driver configurations still drive and load their drawn cell with the kit's cell netlists, which stand outside the block as stimulus and load. Runs up to the clean-clone CI run of 0154814 took them from the kit's netlists, which carry neither, and read the logic about a fifth fast (Design failures, section Logic simulated without its cells' junctions and wiring). Unless marked, each figure is from the clean-clone `.ci/run` of 83ad9e6 on 2026-12-27 (`signoff run` on signoff/column.toml, linebuf.toml, replica_column.toml and row_driver.toml), bench and corner as named. The trim and macro decks run at a truncation-error tolerance of 1 with device bypass, and every time figure of theirs at tt, ss_cold, ff_hot and fs_hot lies within 7.5 ps of a run at a quarter of its step (section Time step). Earlier figures from a 50 ps or 100 ps step at the default tolerance read the margins 20 to 55 ps high and put sae up to 240 ps late (Design failures, sections Default code 3 read wrong at fs_hot at a true time step and Macro bench blind to a late sae).

| figure | limit | value | source | bench and corner |
|---|---|---|---|---|
| errors, checkerboard and inverse with reads beside writes | 0 | 0 at every corner | extracted leaves | macro, all five corners |
| read access, clock to latched rdata, default code 2 | 4.0 ns | 3.710 ns (ss_cold) | extracted leaves | macro, all five corners |
| read access at typical (stretch) | 2.5 ns | 2.301 ns | extracted leaves | macro, tt |
| power, simultaneous read and write at 100 MHz | 2.0 mW | 1.22 mW | extracted leaves | macro, tt |
| hold and read SNM at 1.62 V, mean minus 3 sigma, worst corner | 200 mV | 454 mV (sf_cold, -40 C) | schematic | snm, 30 samples at each corner and temperature |
| write margin at 1.62 V, mean minus 3 sigma, worst corner | 250 mV | 466 mV (fs_hot, -40 C) | schematic | write_margin, 30 samples at each corner and temperature |
| array standby at 1.98 V, 85 C | 2.0 uA | 0.0140 uA | schematic | standby, ff_hot |
| sense margin at the code that the search chooses | 150 ps | 263 ps (ff_hot) | extracted leaves | trim, all five corners |
| sense margin in the mismatch run, every sample, each column timed by its own sense stage | 150 ps | 394 ps (worst of 20) | extracted leaves | trim, 20 samples at ss_cold |
| guard at the default code 2, margin less m_f (project row) | 136 ps | 163.1 ps (ff_hot), 182.2 ps at tt, 219.9 ps at fs_hot | extracted leaves | guard, all five corners |
| searched code less the recorded code (project row) | 0 | 0 at every corner | extracted leaves | trim, all five corners |
| wrong bits in the mismatch run at fs_hot, default code 2 (project row) | 0 | 0 in all 10 samples | extracted leaves | trim, 10 samples at fs_hot |
| wrong bits with the trim pins changing at every phase of a read (project row) | 0 | 0; sae within 6.1 ps of the constant-code read | extracted leaves | trim_change, ss_cold and ff_hot |
| drawn column: DRC, LVS and function | 0 errors, a match | SIGNOFF PASS, 0 errors at tt, ss_cold and ff_hot | extracted column | column |
| drawn replica column: DRC, LVS and its crossing, rwl_rep to sense_out (project row) | 0 errors, a match, 351.0 ps | SIGNOFF PASS; 347.4 ps at ss_cold | extracted replica | replica_column, tt, ss_cold, ff_hot |
| drawn row driver: DRC, LVS and the read wordline's rise to the far column (project row) | 0 errors, a match, 340.2 ps | SIGNOFF OPEN: DRC and LVS clean, 346.4 ps at ss_cold, in the pending list | extracted row driver | row_driver, tt, ss_cold, ff_hot |
| model read access against the transistors, default code 2 | 10 % | 1.37 % (sf_cold), 0.37 % at tt, 0.65 % ss_cold, 0.50 % ff_hot, 0.93 % fs_hot | model against extracted leaves | model, all five corners |
| the same with the model's committed corner files, model/corners/*.args (project row) | 10 % | 1.37 % (sf_cold); each committed file gives the fitted figure at its corner | model against extracted leaves | model, all five corners |
| trim code from the tester loop's pass log on the model, against the trim bench's on the transistors | none | the same, code 2, at all five corners | model against extracted leaves | the runs of `make model-records` on the read path committed as 67fb76d, 2026-12-26 |
| March C- bench: own checks that fail | 0 | 0; all four planted cell faults flagged | model | bist |
| reset test: unknown logic outputs | 0 | 0 | RTL in Icarus | bist |
| self-test logic through the stock OpenROAD flow: setup, hold slack at slow and fast Liberty with 5 % derate, route violations | 0 ns, 0 ns, 0 | 1.705 ns, 0.139 ns, 0 | routed logic | flow |

### Read path

The default code is 2, the lowest whose guard holds the mean plus 3 sigma of delta at every corner at a true time step. The read path at each corner, from the macro runs of the same CI run (extracted leaves, code 2). Each time is the latest over every read of the pattern, from the clock's rising edge at the macro pin. Every sense latch starts at the inverse of the first word read, so every bit of the first read changes (Design failures, section Read access followed the sense latches' power-up state). The sae lead is sae's rise less the latest crossing of the sense trip point by a bitline that reads a one, the smallest over the reads alone and over the reads beside a write. The last two columns give how far a bitline that reads a zero beside a write stays above the trip point, and how long after the address complements settle at the predecoder the read enable starts.

| corner | to ren_en (ns) | to read wordline (ns) | to sae (ns) | read access (ns) | power (mW) | sae lead, reads alone (ps) | sae lead, beside a write (ps) | zero bitline above trip (mV) | enable behind address (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.90 | 1.31 | 2.00 | 2.301 | 1.22 | 312 | 313 | 743 | 117 |
| ss_cold | 1.52 | 2.16 | 3.19 | 3.710 | 0.96 | 503 | 502 | 819 | 194 |
| ff_hot | 0.68 | 0.99 | 1.54 | 1.746 | 1.56 | 267 | 267 | 631 | 61 |
| sf_cold | 1.34 | 1.88 | 2.76 | 3.183 | 0.94 | 433 | 432 | 881 | 152 |
| fs_hot | 1.11 | 1.62 | 2.54 | 2.913 | 1.01 | 427 | 430 | 523 | 159 |

The bitcell draws a supply track in metal 2 between the read bitline and each write bitline, and the read bitline now couples 0.29 fF to WBL and 0.68 fF to WBLB in the drawn column, against 2.18 and 3.03 fF before. Reads beside a write and reads alone now lead by the same time within 3 ps, where reads beside a write had led by 48 to 98 ps. The highest trip point is at ff_hot (1340 mV), where a bitline that reads a zero beside a write stays 631 mV above it. The sae lead and the zero bitline's headroom are taken against the trip point of a spare sense stage on the bench supply, drawn as the column's.

The plan's targets for the read path are 3.3 ns at ss_cold and 2.0 ns at tt at a guarded default code. The read takes 3.710 ns at ss_cold (1.52 ns to the enable, 0.64 ns to the wordline, 1.03 ns to sae, 0.52 ns in the latch and output) and 2.301 ns at tt, so neither target holds, and both stand in the pending list (`read_access_ss_cold`, `read_access_tt`). The clock to enable path (the clock buffer, the dummy register, the start pulse's XOR and two NAND2s) takes 0.52 ns more than its 1.00 ns budget at ss_cold, and it holds most of what the cells' junctions and wiring added: on the kit's netlists it took 1.10 ns and the whole read 3.199 ns (clean-clone CI run of eacbe3b). The drawn row driver drives the data wordlines and rwl_rep alike, and the drawn replica's rwl_rep track loads rwl_rep with 15.3 fF that a data wordline does not carry, which puts sae later than the replica's schematic did (Design failures, sections Drawn replica crossed later than its schematic and Drawn row driver over its wordline budget). The enable-to-wordline step at ss_cold is 0.64 ns against the 0.55 ns that the plan gave the drawn wordline. Stage 4's changes against the targets are recorded in the design failures (section Read access over the stage's targets).

### Trim and the default code

The trim bench reads back-to-back at every code from 7 down to 0 through the real read timing, trim register, decoder with the extracted row drivers, the extracted replica column and 16 reduced columns cut from the extracted column (rows 0 and 15 whole, the other rows' read stacks holding their value), and hands the pass log to the production search (`production/trim_search.py`). m_f comes from a bisection on one column, with sae from an inv_8 like the replica's driver and the other 15 columns as their capacitances on sae and rpre_b. The guard is the margin at the default code less m_f, and the guard bench (`scripts/guard_bench.py`) judges it on its own: a trip point, a read of zeros at code 3, a read of ones at the default code 2 and the same m_f bisection, 2.3 to 2.6 minutes a corner, so that a fault in the replica can be rerun at every corner in a few minutes. Its guard lies within 3 ps of the search's margin at code 2 less m_f. Every read deck starts the dummy register of the read timing low, so each read of ones comes at the later of its two phases (section Time step). The replica's four active stacks share rwl_rep, while its twelve load stacks keep their gates at vss like unselected rows, and twelve gates with their drains at vdd keep rwl_rep's load at sixteen gates (Design failures, section Model's sae line took the first read). Each code above 0 adds one stage of the delay line, an o21ai_1 gated by sense_out and an inv_1. Code 0 fires sae from rwl_rep through an a21o, three gates after it rises, without waiting for the replica bitline, and stage 0 is a small o21ai_1 whose slow fall into the sae driver sets code 1's margin (Design failures, section Default code 2 short of its guard after the stronger stack). The trip point is a spare sense stage's, swept in a deck of its own, and the spare stage is drawn as the column's: its PMOS as four fingers of 1.25 um, which the kit's model bins apart from one 5 um device; drawn as one, it had tripped 15 to 42 mV low (Design failures, section Schematic sense stage tripped below the drawn one). Without mismatch every column of the trim deck trips within 0.4 mV of the spare stage (`reference_own_trip_low_mv`, `reference_own_trip_high_mv` at ss_cold and fs_hot). The plan puts the trip point above mid-supply at typical (1046 mV of 1.8 V at tt) and lets the slow PMOS pull it lower at the cold corners (790 mV at ss_cold and 731 mV at sf_cold, 48.8 and 45.1 % of 1.62 V), which the timing allows for, since the margins and m_f are timed from it alike. Figures from the clean-clone CI run of 83ad9e6, the guard from the guard bench:

| corner | trip point (mV) | margin at code 0 (ps) | first failing code | chosen code | margin at chosen code (ps) | margin at code 2 (ps) | m_f (ps) | guard at code 2 (ps) | smallest step (ps) | data and replica bitline (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1046 | -25 | 0 | 2 | 308 | 308 | 125 | 182.2 | 105 | 37.6, 37.0 |
| ss_cold | 790 | 17 | 0 | 2 | 497 | 497 | 190 | 304.7 | 166 | 38.2, 37.6 |
| ff_hot | 1340 | -1 | 0 | 2 | 263 | 263 | 100 | 163.1 | 81 | 37.8, 37.2 |
| sf_cold | 731 | 11 | 0 | 2 | 425 | 425 | 155 | 267.7 | 141 | 36.9, 36.3 |
| fs_hot | 1087 | -3 | 0 | 2 | 427 | 427 | 205 | 219.9 | 134 | 38.9, 38.4 |

Code 0 reads wrong at every corner, and code 1 reads right at every corner, so the search picks code 2 everywhere, which the `recorded_code` row holds. Code 0's sae comes between 25 ps ahead of the latest crossing (tt) and 17 ps behind it (ss_cold), 100 ps or more short of m_f at every corner, since its three gates slow with the logic while the bitlines do not. The step is monotonic from code 1 up. The default code 2's guard runs from 163.1 ps (ff_hot) to 304.7 ps (ss_cold), a spread of 141.6 ps against the plan's 150 ps, and holds the 136 ps target at every corner. `python3 scripts/guard_bench.py guards RUN_FOLDER/spec/guard CORNERS` prints the guard at each corner and its spread from a finished run. The drawn replica's bitline carries 0.983 to 0.987 times the data bitline's capacitance (`replica_load_ratio`, now from the two extractions), and the data bitline couples 0.29 fF to WBL and 0.68 fF to WBLB in the drawn column (`rbl_to_wbl_ff`, `rbl_to_wblb_ff`), against 2.18 and 3.03 fF before the shields.

A mismatch sample reads zeros at the code above its own, then ones and zeros at its own: the code recorded for ss_cold (2) in the ss_cold run, which every corner run's `recorded_code` row holds to its own search, and the default code 2 in the fs_hot run. Each column is timed by its own sense stage, whose devices carry the sample's own draw. After the reads the same deck, on the same draws, ties every read bitline through 1 ohm to one source (1 Tohm during the reads) and sweeps it 120 mV either side of the spare stage's trip point in 10 mV steps, and a column's trip point is its bitline's level where its own sense_out crosses mid-supply (Design failures, section Own trip points by a DC sweep of the whole read deck). The sample's margin and its latest crossing are taken against those; it also prints the lowest and highest of its columns' trip points (`own_trip_low_mv`, `own_trip_high_mv`) and the margin that the spare stage's trip point, with a draw of its own, would have given (`spare_trip_margin_ps`). The corner run at ss_cold and at fs_hot makes the same reads without mismatch, timed the same way, and prints their latest crossing (`reference_crossing_ps`), and every sample prints its own (`latest_crossing_ps`). `python3 scripts/trim_bench.py deltas RUN_FOLDER/spec/trim ss_cold fs_hot` gives each sample's delta, the extra delay of its latest crossing, and the mean plus 3 sigma (sample standard deviation) at each corner:

| corner | samples | delta (ps) | mean (ps) | sigma (ps) | mean plus 3 sigma (ps) | margins (ps) | columns' own trip points (mV) | run |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 20 | -29.3 to +95.3 | 29.2 | 31.0 | 122.2 | 394 to 527 | 769.3 to 809.4, 22.1 to 34.9 apart within a sample | CI |
| fs_hot | 10 | -5.3 to +56.6 | 23.5 | 23.2 | 93.2 | 337 to 457 | 1068.7 to 1099.4, 17.4 to 30.7 apart within a sample | CI |

Against the spare stage's trip point the same reads would have given margins from 7.2 ps lower to 14.9 ps higher at ss_cold, and from 9.4 ps lower to 18.0 ps higher at fs_hot: the error that timing each column by its own sense stage takes out.

The `default_guard` row holds 136 ps, the mean plus 3 sigma of the ss_cold samples at the 0.55/0.60 stack (135.3 ps rounded up, from the clean-clone CI run of cf99e5a), which is above every figure from the 0.65/0.40 stack. The stronger stack cut delta's target less than it raised the current: 123.5 ps from 20 ss_cold samples in a `signoff sim` run before the decoder and stage 0 changed, 96.3 ps from the 20 of the clean-clone CI run of b232642 against the spare stage's trip point, 96.2 ps from the 20 of the clean-clone CI run of a0a0ea0, timed by each column's own sense stage, 88.3 ps from the 20 of the clean-clone CI run of eacbe3b, with the replica and row drivers drawn, and 122.2 ps from the 20 above, with the kit cells as their extracted layouts; their draws differ, since devices added ahead of the data columns in the netlist move the columns' draws. Twenty draws fix sigma to about 16 %. Every fs_hot sample reads right at the default code.

`make trim-compare` compared the full deck (16 whole extracted columns) with the reduced one at tt and ss_cold at the old step and default code on 2026-12-24: the same first failing code and chosen code, and margins within 6.0 ps. It has not been rerun at the new tolerance.

### Time step

`make step-check` runs the trim, guard and macro benches at tt, ss_cold, ff_hot and fs_hot at a quarter of their time steps (trim and guard decks 12.5 ps, m_f bisection 1.25 ps, macro 25 ps, all at a truncation-error tolerance of 1 with device bypass) and compares every time figure that they print with the bench at its own step. ff_hot is in it since its guard at the default code is the smallest. On the tree of 83ad9e6, with the kit cells as their extracted layouts, the quarter-step runs were made on 2026-12-27 in three parts (`python3 scripts/step_check.py --benches trim,guard quarter build/step_tg 2`, and `--benches macro` with `--corners ss_cold,ff_hot` and `--corners tt,fs_hot`) and compared with the clean-clone CI run of 83ad9e6 (`python3 scripts/step_check.py compare`): 116 time figures agree within 7.5 ps (code 7's margin at fs_hot, 1103.6 against 1096.1 ps; the margins at codes above 2 read up to that much lower at a quarter step, more the longer the delay line), and every code, pass and error count is the same. Read access at quarter step is 2.3007, 3.7063, 1.7458 and 2.9104 ns at tt, ss_cold, ff_hot and fs_hot, within 3.4 ps of the CI run's, and the guard at code 2 is 181.2, 302.3, 162.4 and 217.6 ps, 0.6 to 2.4 ps under it. A quarter-step macro run took 69 to 82 minutes with six runs sharing the machine, a trim corner run 18 to 24 minutes and a guard run 4.5 to 4.9 minutes. On the kit's netlists, the quarter-step runs of the tree of eacbe3b (`python3 scripts/step_check.py quarter build/step_check2 6`, 2026-12-26) had given 116 time figures within 2.6 ps of the clean-clone CI run of eacbe3b. The quarter-step runs time the reference reads at ss_cold and fs_hot by each column's own sense stage, but no mismatch sample has been run at a quarter step. The trim_change bench runs on the trim deck and its step. The model bench's port deck runs at the same tolerance, and its m_f bisection at the trim bench's, but no quarter-step run of the model bench has been made. The same comparison at tt, ss_cold and fs_hot on the tree of 7ea5ae1, before the split and the drawn leaves, gave 82 figures within 3.3 ps, on the tree of fe89c3c 82 figures within 2.7 ps, on the tree of b2636b5, with the 0.55/0.60 stack and code 4, 82 figures within 3.1 ps, and on the tree of 466b7df 78 figures within 3.7 ps.

The read decks and the macro deck also run with device bypass, which ngspice leaves off: a device whose voltages have not moved is not evaluated again. On the same deck without it, the model's port deck at tt moved every edge by 2 ps or less, and the macro at fs_hot every printed time by 1 ps or less (read access 2.8470 against 2.8466 ns, the clean-clone CI run of c9f6146). Every read deck starts the dummy register of the read timing low, through its slave latch, since the operating point left it in either state on the smallest difference, and bypass alone flipped it in the model's read deck, moving every sae there by about 40 ps. Started in each state, the sample reads at code 4 without mismatch gave margins within 1 ps of each other at all five corners, while the latest crossing moved by 22 ps (ff_hot) to 85 ps (ss_cold), so the register's phase moves absolute times but not the margins. Low puts each read of ones at the later phase.

signoff's report marks the linebuf rows "met on the schematic", though the macro, trim, guard, trim_change and model benches simulate the leaves that Magic extracted (their cells.spice lists the column, the replica column, the row driver and every sky130_fd_sc_hd cell that the bench uses, each "extracted by Magic"). The other cells are schematic.

The drawn column is 4.60 um wide and 70.91 um tall (326.2 um2, from LVS). The bitcell is 4.60 by 3.22 um (14.8 um2). Its read bitline carries 20.8 fF of extracted wiring, against 7.2 fF estimated on the schematic, and 35 fF in all with the devices.

![Drawn column](doc/column_layout.png)

The replica column has the column's pitch and height, 4.60 by 70.91 um, with a replica stack where each bitcell's read stack sits, a gate load of rwl_rep in twelve of the latch areas, a spacer with the column's tracks where the write periphery sits, and a copy of the sense cell whose sae strip is cut back and tied to vss. rwl_rep runs on the free wbl track. The row driver is 6.11 by 3.22 um (19.7 um2): twelve gates over one N and one P diffusion, the NAND2's four fingers and the inverter's eight, with the predecoded lines on metal 2 over the NAND and the wordline on a metal 2 bar near the array-facing edge, where the level above drops a via to either port's wordline.

![Drawn replica column](doc/replica_column_layout.png) ![Drawn row driver](doc/row_driver_layout.png)

The crossings outside the sign-off corners are in `doc/crossings.md` (`make crossings`). Every row held at all seven in its run of 2026-12-24, which has not been repeated on the later read path.

## Use

The project needs the sign-off command `signoff`, ngspice, xschem, Magic, Netgen, Icarus Verilog (iverilog and vvp), patch, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every open item is on the pending list, `signoff/pending`.

Draw the column, the replica column and the row driver and write their GDS into `build/layout`:

    make layout

Run the whole macro at the typical corner, on the extracted column:

    make macro-tt

Build everything and run the tests and the sign-off, as CI does:

    make check

Outside CI, `make step-check` runs the trim, guard and macro benches at tt, ss_cold, ff_hot and fs_hot at their time step and at a quarter of it and compares every time figure (section Time step), `make wire-budget` types out the wire budget of `doc/wire_budget.md`, `make crossings` runs the shortest benches at the crossings of `doc/crossings.md`, `make trim-compare` checks the reduced trim deck against the full one at tt and ss_cold, and `make model-records` runs the model and trim benches at the five corners, types out the model's parameter files model/corners/*.args, runs a whole March C- on the model at every corner and code, and compares the production search on the tester loop's pass log with the trim bench's code (datasheet, section Model).

## Files

| folder | contents |
|---|---|
| xschem | leaf cells: bitcell, replica_cell, rbl_precharge, rbl_sense, wbl_precharge, write_driver, row_driver |
| spice | hand-written levels above: column, replica_column, replica_timing, predecoder, row_decoder, write_timing, read_timing, port_timing; linebuf is typed out by scripts/gen_linebuf.py |
| layout | the Magic scripts of the drawn leaves, over the drawing primitives of primitives.tcl: column.tcl (the bitcell, the periphery cells and the column), replica_column.tcl and row_driver.tcl |
| benches | ngspice decks: macro (its stimulus typed out by scripts/gen_macro_stimulus.py), snm, write_margin, standby, timing, and one for each drawn leaf (column_function, replica_column, row_driver); the model's read bench (model/), and the March C- bench, the reset test and the tester's trim loop (bist/) |
| scripts | bench post-processing, the trim, guard, trim change, model, bist and flow benches, the step check, the wire budget, the read-path deck builders that the trim and model benches share (read_decks.py), the model's records, the datasheet plots, the macro area and the layout plots |
| production | trim_search.py, the production trim search that picks a die's code from the tester's pass log (`python3 production/trim_search.py PASS_LOG`) |
| signoff | the configurations (linebuf, the macro; column, replica_column and row_driver, the drawn leaves), the locked limits, the leaves' own limits, parts/kit_cells.toml (the sky130_fd_sc_hd cells that linebuf's benches take as Magic extracts their layouts) and the pending list |
| crossings | the configurations of the crossings run, outside CI |
| doc | datasheet and its plots, design review, design failures, wire budget, crossings and the column plot |
| model | linebuf.sv, the real-number model of the macro; corners/*.args, its parameters at each sign-off corner, typed out by scripts/model_records.py from a model bench run |
| rtl | the March C- controller, the test wrapper linebuf_test and the simulation top linebuf_top |
| flow | the stock OpenROAD flow's configuration and SDC for linebuf_test, run by scripts/flow_bench.py |

## CI

`.ci/run` installs what it uses and runs `make check`: the netlists from the xschem schematics, a check that the generated netlists match their scripts, the pytest tests, the column's layout, then `signoff run` on each configuration in `signoff/`. SIGNOFF OPEN passes CI and SIGNOFF FAIL fails it.

### CPU time and memory

The ceiling is 480 CPU minutes in an hour on 8 cores and 25 GB of memory. Every run is one ngspice thread, so a run's wall time with no more runs than cores is about its CPU time. The CPU column is the wall time of each run folder in the clean-clone CI run of 83ad9e6, where seven runs shared the 8 cores, from the first to the last file that the run wrote. The memory column is the largest peak resident size (VmHWM) of any ngspice process of that bench in the same run, read every 5 s; the flow's is from `/usr/bin/time -v` on `signoff sim` of the flow bench on the same day.

| run | runs in CI | CPU minutes a run | peak memory a run | CPU minutes in all |
|---|---|---|---|---|
| macro (whole macro, extracted leaves, 52 cycles) | 5 | 60.1 to 70.4 | 3.94 GB | 327 |
| trim, corner run (search, m_f, capacitances, and at ss_cold and fs_hot the samples' reference reads) | 5 | 11.0 to 15.8 | 1.89 GB | 66 |
| trim, mismatch sample at ss_cold (reads, then the columns' own trip points) | 20 | 3.5 to 5.0 | 1.89 GB | 82 |
| trim, mismatch sample at fs_hot | 10 | 2.7 to 4.1 | 1.89 GB | 36 |
| guard (trip point, two reads at codes 3 and 2, m_f) | 5 | 2.3 to 2.6 | 1.89 GB | 12 |
| model (block runs, m_f, the transistor read path, the model in Icarus) | 5 | 6.3 to 6.7 | 1.89 GB | 33 |
| trim_change | 2 | 7.4 to 7.8 | 1.89 GB | 15 |
| standby (the whole array at ff_hot) | 1 | 2.3 | 2.40 GB | 2 |
| snm and write_margin (30 samples at two temperatures at each corner) | 600 | under 0.05 | 0.03 GB | 13 |
| flow | 1 | 2.8 | 0.61 GB | 3 |
| bist | 1 | under 0.1 | under 0.1 GB | 0 |
| column, replica_column and row_driver configurations (DRC, LVS, extraction, one bench at three corners each) | 3 | 0.4 to 0.9 | 0.20 GB (column) | 5 |
| faults: standby sizing (standby at ff_hot), March order (bist), two replica stack faults (guard at the five corners each), trim bit 2 past its register (trim_change at ss_cold and ff_hot) | 5 | 0 to 18.2 | 2.40 GB at most | 47 |
| total | | | | about 640 |

signoff starts the five macro runs first and gives the other runs the remaining jobs. The Makefile counts those jobs from the memory: five macro runs of 4.05 GB, 1 GB for the system and 1.96 GB for each further run, which gives seven on the 25.3 GB CI machine. Five macro runs and two trim runs held 23.4 GB, leaving 0.7 GB free, so the standby run, 2.40 GB in place of a 1.89 GB run, leaves about 0.2 GB; when it ran against the macro runs was not read. Eight jobs would need every run beside the macro runs under 1.35 GB.

The rows take about the total CPU of the rows over seven jobs, since the runs beside the macro runs outlast them: the macro runs ended after 60 to 70 minutes and the rest of the rows 18 minutes later. The faults then run with one job each, so the longest fault sets their length: the trim-bit fault's two trim_change runs, 18.2 minutes.

Every figure in this table is about twice that of the clean-clone CI run of eacbe3b (330.5 CPU minutes). The flow bench, whose netlist, script and flow have not changed since eacbe3b, took 2.76 minutes in this run and 2.58 minutes alone beside two ngspice runs later that day (`signoff sim signoff/linebuf.toml flow`), against 1.2 minutes beside six runs in the run of eacbe3b, so the machine ran about twice as slow on 2026-12-27. The kit cells' extracted layouts do not set the macro's length: the whole macro deck at tt took 66.9 minutes with them and 66.9 minutes with the kit's netlists (17431 and 18340 time points), two `signoff sim` runs side by side with nothing else on the machine on 2026-12-27, against 33 to 38 minutes for each macro run, seven runs sharing the machine, in the CI run of eacbe3b. The whole run is over the 60 minutes that CI allows, and `ci_time` stays in the pending list.

### Runs

| commit | date (UTC) | wall time | CPU minutes | rows | faults | result |
|---|---|---|---|---|---|---|
| a0a0ea0 | 2026-12-26 03:10 | 54.0 min | 305 | 40.6 min | 13.1 min | pass; linebuf OPEN with the two replica faults missed as listed |
| 85b0f5f | 2026-12-26 04:16 | 62.2 min | 346 | 45.8 min | 16.0 min | pass; the same figures as a0a0ea0 |
| eacbe3b | 2026-12-26 07:51 | 54.9 min | 330.5 | 46.2 min | 7.9 min | pass; column, linebuf and replica_column PASS, row_driver OPEN with its listed row |
| 0154814 | 2026-12-26 09:35 | 53.2 min | 322.3 | 45.1 min | 7.2 min | pass; every figure and verdict the same as eacbe3b's (records only) |
| 83ad9e6 | 2026-12-27 01:12 | 109.2 min | about 640 | 88.4 min | 18.2 min | pass; column, linebuf and replica_column PASS, row_driver OPEN with its listed row; the kit cells as their extracted layouts |

Each was run as `git clone . ../ci-check && cd ../ci-check && HOME=$(mktemp -d) bash .ci/run` on the same 8-core machine, and the wall time is that of the whole `.ci/run`. Nothing else ran beside them, except in the run of 83ad9e6, whose last 13 minutes (the faults, on five jobs) shared the machine with two quarter-step macro runs of the step check. In the run of eacbe3b pytest passed 226 tests, every row of linebuf was met and all five faults were caught, including both replica stack faults, which no row had caught before; in the run of 83ad9e6 pytest passed 231 tests, every row of linebuf was met and all five faults were caught. The same simulations took 13 % more CPU time in the run of 85b0f5f than in that of a0a0ea0, two hours apart, and about twice as much in the run of 83ad9e6 as in that of eacbe3b, a day apart, so the machine's speed moves a run by minutes to a factor of two. The rows, at 46 minutes on eacbe3b and 88 minutes on 83ad9e6, keep the whole run over the 50 minutes that leave stage 6 room, and on 83ad9e6 over the 60 minutes that CI allows, so `ci_time` stays in the pending list. A 2-core machine would need nearly three hours for the work of eacbe3b at that day's speed and over five hours at that of 83ad9e6, past CI's two.
