# lark-linebuf

lark-linebuf is a 16-word by 16-bit SRAM macro with one write port and one read port, for the line buffer of an image sensor's pixel pipeline. It is built in SKY130 from nfet_01v8 and pfet_01v8 devices, with sky130_fd_sc_hd cells for its registers and timing logic, and runs at 100 MHz from 1.62 to 1.98 V over -40 to 85 C. Both ports sample on the rising clock edge. A read of the row that is written in the same cycle is undefined.

Each bit is an 8T cell: a 6T latch written differentially through two access devices, and a two-transistor read stack (0.55/0.60 um) on a single-ended read bitline. The latch never sees the read bitline, so read SNM equals hold SNM. A read is self-timed. A replica bitline with four always-on stacks crosses the sense trip point well ahead of any data bitline, and a delay set by a 3-bit trim code (lower is earlier) turns that crossing into the sense-latch clock, sae. The code is registered at the rising clock edge, so a change of the pins reaches only the next read. The default code on the pins is 4.

```
 clk  wen waddr[3:0] wdata[15:0]          ren raddr[3:0]        trim[2:0]
  |    |      |          |                  |      |                |
 +----------------------------------------------------------------------+
 | port_timing: port and trim registers, dummy register, sequencing     |
 +----------------------------------------------------------------------+
   | wen_en, wa        | wdrv, d/db, wpre_b   | ren_en, ra     | rpre_b   | rwl_rep, trim_q
 +---------+   +--------------------------------+   +---------+  +-------------+
 | write   |   | column x16 (drawn): 16 bitcells|   | read    |  | replica     |
 | decoder |-->| write precharge and driver,    |<--| decoder |  | column,     |
 +---------+   | read precharge, half-keeper,   |   +---------+  | trim delay  |
               | skewed inverter, sense latch   |<------ sae -----+-------------+
               +---------------+----------------+
                               v rdata[15:0]
```

The column is drawn in Magic by `layout/column.tcl` and extracted (capacitance only) into every bench that simulates it. The replica column, decoders and port timing stay schematic, with estimated wires where the drawn column does not hold them.

## Results

Figures come from the extracted column wherever a bench simulates one (macro and trim) and from the schematic elsewhere. Unless marked, each is from the clean-clone `.ci/run` of c6be2f6 on 2026-12-24 (`signoff run signoff/linebuf.toml` and `signoff run signoff/column.toml`, both SIGNOFF PASS), bench and corner as named. Later commits change no circuit or configuration. The macro bench has since gained the sense-timing figures described below. Its tt run with them (`signoff sim`, extracted column) read with no errors in 2.2554 ns at 0.934 mW, with ren_en, the read wordline and sae at 0.648, 1.029 and 1.966 ns.

| figure | limit | value | source | bench and corner |
|---|---|---|---|---|
| errors, checkerboard and inverse with reads beside writes | 0 | 0 at every corner | extracted column | macro, all five corners |
| read access, clock to latched rdata, default code 3 | 4.0 ns | 3.64 ns (ss_cold) | extracted column | macro, all five corners |
| read access at typical (stretch) | 2.5 ns | 2.25 ns | extracted column | macro, tt |
| power, simultaneous read and write at 100 MHz | 2.0 mW | 0.93 mW | extracted column | macro, tt |
| hold and read SNM at 1.62 V, mean minus 3 sigma, worst corner | 200 mV | 454 mV (sf_cold, -40 C) | schematic | snm, 30 samples at each corner and temperature |
| write margin at 1.62 V, mean minus 3 sigma, worst corner | 250 mV | 466 mV (fs_hot, -40 C) | schematic | write_margin, 30 samples at each corner and temperature |
| array standby at 1.98 V, 85 C | 2.0 uA | 0.014 uA | schematic | standby, ff_hot |
| sense margin at the code that the search chooses | 150 ps | 338 ps (ff_hot) | extracted column | trim, all five corners |
| sense margin in the mismatch run, every sample | 150 ps | 558 ps (sample 20 of 20) | extracted column | trim, 20 samples at ss_cold |
| drawn column: DRC, LVS and function | 0 errors, a match | SIGNOFF PASS, 0 errors at tt, ss_cold and ff_hot | extracted column | column |
| errors with the trim pins changing at every phase of a read, against reads at the registered code | 0 | 0 at tt, ss_cold, ff_hot and fs_hot; sae within 0.5 ps of the constant-code read | extracted column | trim_change, four corners (`signoff sim` on 2026-12-25, sf_cold not run, not yet in a clean-clone run) |
| model read access against the transistors, default code 3 | 10 % | 1.79 % (ss_cold), 0.85 % at tt, 1.27 % ff_hot, 0.27 % sf_cold, 1.03 % fs_hot | model against extracted column | model, all five corners |
| trim code from the tester loop's pass log on the model, against the trim bench's on the transistors | none | the same at tt, ss_cold, sf_cold and fs_hot; 3 against 4 at ff_hot (pending, `model_trim_code`) | model against extracted column | `scripts/model_records.py` on the model and trim runs of the same CI run |
| March C- bench: own checks that fail | 0 | 0; all four planted cell faults flagged | model | bist (`make bist`) |
| reset test: unknown logic outputs | 0 | 0 | RTL in Icarus | bist (`make bist`) |
| self-test logic through the stock OpenROAD flow: setup, hold slack at slow and fast Liberty with 5 % derate, route violations | 0 ns, 0 ns, 0 | 1.705 ns, 0.139 ns, 0 | routed logic | flow (`signoff sim` of the flow bench, 2026-12-24) |

The read path at each corner, from the same macro runs (extracted column, default code 3). Each time is the latest over every read of the pattern, from the clock's rising edge at the macro pin.

| corner | to ren_en (ns) | to read wordline (ns) | to sae (ns) | to rdata, read access (ns) | power (mW) |
|---|---|---|---|---|---|
| tt | 0.65 | 1.03 | 1.97 | 2.25 | 0.93 |
| ss_cold | 1.11 | 1.72 | 3.14 | 3.64 | 0.73 |
| ff_hot | 0.50 | 0.81 | 1.52 | 1.72 | 1.23 |
| sf_cold | 0.93 | 1.47 | 2.73 | 3.10 | 0.72 |
| fs_hot | 0.79 | 1.27 | 2.44 | 2.77 | 0.77 |

The architecture's budget (section Budgets) asks for 3.2 ns or less on the schematic, with the sae wire in, before layout, so that extraction has 20 % of the limit to use. That is not met, and the extracted read access at ss_cold is 3.64 ns, under the 4.0 ns limit by 0.36 ns. Before the column was drawn, the schematic macro with the bitline wire estimates and the predecoder copy removed read in 3.62 ns at ss_cold and 2.22 ns at tt at the old code 2 and trim step (`signoff sim`, schematic). At ss_cold the extracted read spends 1.11 ns to the enable, 0.61 ns to the wordline, 1.43 ns to sae and 0.50 ns in the sense latch and its output. The drawn column's read bitline carries 35 fF where the schematic's had about 26 fF, and m_f, the smallest margin that still latches, is 125 to 285 ps over the corners (285 ps at ss_cold), so the default code sits three steps above code 0. This is in `signoff/pending` as `read_access_budget`.

The macro bench also prints design figures that have no limit of their own. Over the five corners, from the second cycle on, the peak voltage on an unselected wordline stays at or below 25 mV, the write bitline that must stay high never falls below 1.10 V while the wordline is up, the write precharge turns on 163 ps or more after the write wordline falls, and the read precharge turns on 762 ps or more after sae rises. In the first cycle after power-up the read state latch can come up set and fire one read, which the replica clears within the cycle. This was seen at ss_cold in a run before the column was drawn; in the clean-clone run of cce43ad no ren_en, read wordline or sae rose in the first 30 ns at any corner.

The macro bench also times the sense latch in every read. A spare sense stage on the bench supply is held at its trip point by an integrating loop, which lands on the trim bench's DC trip point (1016.2 mV at tt in both), and sae's rise is taken less the latest crossing of that point by a bitline that reads a one. The bench prints the smallest of these leads for reads alone and for reads beside a write, the lowest voltage on a bitline that reads a zero beside a write less the trip point, and the read enable's start behind the settled address complements at the predecoder. Each read's lead goes to `sae_lead.txt` in the run folder. From one `signoff sim` run at tt on the extracted column, at the bench's 100 ps largest step, which no run at a quarter of it has checked yet:

| figure | tt |
|---|---|
| sae lead, reads alone (`sae_lead_alone_min_ps`) | 235 ps |
| sae lead, reads beside a write (`sae_lead_beside_write_min_ps`) | 328 ps |
| bitline that reads a zero beside a write, above the trip point (`rbl_high_headroom_min_mv`) | 679 mV |
| read enable behind the address complements (`address_to_enable_guard_ps`) | 147 ps |

Reads beside a write lead reads alone by about 90 ps, as the read bitline's coupling to the write bitline that falls in every write predicts.

The trim bench reads back-to-back at every code from 7 down to 0 through the real read timing, decoder, replica and 16 reduced columns cut from the extracted column (rows 0 and 15 whole, the other rows' read stacks holding their value), and hands the pass log to the production search (`production/trim_search.py`). m_f comes from a bisection on one column, with sae from an inv_8 like the replica's driver and the other 15 columns as their capacitances on sae and rpre_b. Figures from the same CI run:

| corner | trip point (mV) | margin at code 0 (ps) | first failing code | chosen code | margin at chosen code (ps) | margin at default code 3 (ps) | m_f (ps) | smallest step (ps) | data and replica bitline (fF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1016 | -193 | 2 | 4 | 383 | 241 | 160 | 131 | 35.2, 35.4 |
| ss_cold | 769 | -194 | 2 | 4 | 643 | 439 | 285 | 195 | 35.7, 36.0 |
| ff_hot | 1322 | -124 | 2 | 4 | 338 | 228 | 125 | 92 | 35.6, 35.6 |
| sf_cold | 717 | -118 | 1 | 3 | 461 | 461 | 220 | 176 | 34.6, 34.8 |
| fs_hot | 1045 | -297 | 2 | 4 | 410 | 237 | 235 | 161 | 36.3, 36.5 |

Code 0 reads wrong at every corner, with sae at least 118 ps ahead of the latest crossing and at least 249 ps short of m_f (ff_hot), and the step is monotonic. m_f plus the smallest step is 480 ps at ss_cold. Each of the 20 mismatch samples at ss_cold repeats the corner's search with mismatch off, gets code 4 as the corner run does, and reads at its own draw: delta, the extra delay of its latest crossing over the mismatch-free run, lies between -71 and +66 ps, and the margins between 558 and 655 ps.

The default code 3 is the lowest with at least 150 ps at every corner, but at fs_hot its 237 ps is only 2 ps above that corner's m_f (235 ps), so an untrimmed part at fs_hot has almost no guard against mismatch. A trimmed part gets one guard step above its last pass. This is in `signoff/pending` as `default_code_guard`.

`make trim-compare` runs the full deck (16 whole extracted columns) and the reduced one at tt and ss_cold without mismatch. Run at 07:25 UTC on the same tree, both decks find the first failing code 2 and choose code 4 at both corners, and the reduced deck's margin at that code lies 6.0 ps below the full deck's at tt (383.1 against 389.1 ps) and 0.1 ps below at ss_cold (642.6 against 642.8 ps), inside the 20 ps that the target allows.

signoff's report marks every row "met on the schematic", though the macro and trim benches simulate the column that Magic extracted (their cells.spice lists "column, extracted by Magic"). The other cells are schematic.

The drawn column is 4.60 um wide and 70.91 um tall (326.2 um2, from LVS). The bitcell is 4.60 by 3.22 um (14.8 um2). Its read bitline carries 20.8 fF of extracted wiring, against 7.2 fF estimated on the schematic, and 35 fF in all with the devices.

![Drawn column](doc/column_layout.png)

The crossings outside the sign-off corners are in `doc/crossings.md` (`make crossings`). Every row held at all seven.

## Use

The project needs the sign-off command `signoff`, ngspice, xschem, Magic, Netgen, Icarus Verilog (iverilog and vvp), patch, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every open item is on the pending list, `signoff/pending`.

Draw the column and write its GDS into `build/layout`:

    make layout

Run the whole macro at the typical corner, on the extracted column:

    make macro-tt

Build everything and run the tests and the sign-off, as CI does:

    make check

Outside CI, `make step-check` runs the trim and macro benches at tt, ss_cold and fs_hot at their time step and at a quarter of it and compares every time figure (section Time step), `make crossings` runs the shortest benches at the crossings of `doc/crossings.md`, `make trim-compare` checks the reduced trim deck against the full one at tt and ss_cold, and `make model-records` runs the model and trim benches at the five corners, types out the model's parameter files model/corners/*.args, runs a whole March C- on the model at every corner and code, and compares the production search on the tester loop's pass log with the trim bench's code (datasheet, section Model).

## Files

| folder | contents |
|---|---|
| xschem | leaf cells: bitcell, replica_cell, rbl_precharge, rbl_sense, wbl_precharge, write_driver |
| spice | hand-written levels above: column, replica_column, row_decoder, write_timing, read_timing, port_timing; linebuf is typed out by scripts/gen_linebuf.py |
| layout | column.tcl, the Magic script that draws the bitcell, the periphery cells and the column |
| benches | ngspice decks: macro (its stimulus typed out by scripts/gen_macro_stimulus.py), snm, write_margin, standby, column_function, timing; the model's read bench (model/), and the March C- bench, the reset test and the tester's trim loop (bist/) |
| scripts | bench post-processing, the trim, trim change, model, bist and flow benches, the step check, the read-path deck builders that the trim and model benches share (read_decks.py), the model's records, the datasheet plots, the macro area and the layout plot |
| production | trim_search.py, the production trim search that picks a die's code from the tester's pass log (`python3 production/trim_search.py PASS_LOG`) |
| signoff | the configurations, the locked limits and the pending list |
| crossings | the configurations of the crossings run, outside CI |
| doc | datasheet and its plots, design review, design failures, crossings and the column plot |
| model | linebuf.sv, the real-number model of the macro; corners/*.args, its parameters at each sign-off corner, typed out by scripts/model_records.py from a model bench run |
| rtl | the March C- controller, the test wrapper linebuf_test and the simulation top linebuf_top |
| flow | the stock OpenROAD flow's configuration and SDC for linebuf_test, run by scripts/flow_bench.py |

## CI

`.ci/run` installs what it uses and runs `make check`: the netlists from the xschem schematics, a check that the generated netlists match their scripts, the pytest tests, the column's layout, then `signoff run` on each configuration in `signoff/`. SIGNOFF OPEN passes CI and SIGNOFF FAIL fails it.

### This stage's CPU budget

The read path's figures now come from a truncation-error tolerance of 1 in the trim and macro decks, which costs more a run, and the stage adds mismatch samples at fs_hot and the trim_change bench. The ceiling is 480 CPU minutes in an hour on 8 cores. Each cost a run below was measured with `/usr/bin/time -v` on `signoff sim` of one bench at one corner on 2026-12-25, with six to eight runs sharing the 8 cores, so it is close to what a run costs inside CI.

| bench | runs in CI | CPU min a run, before | CPU min a run, now | CPU min, now |
|---|---|---|---|---|
| macro (extracted column, 52 cycles, trtol 1 with a 100 ps cap) | 5 | 17.6 to 21.3 | 35 (fs_hot) | 175 |
| trim, corner run (search, m_f bisection, capacitances) | 5 | 3.0 to 3.7 | 7.0 (ss_cold) | 35 |
| trim, mismatch sample at ss_cold (three reads without mismatch, then with its draw, at the recorded code) | 20 | 3.6 to 4.1 (with a search) | 3.7 | 74 |
| trim, mismatch sample at fs_hot (the same, at the default code) | 10 | none | 3.0 | 30 |
| trim_change (register sweep, then a constant-code and a changing run of four reads) | 2 | none | 4.3 (tt) | 9 |
| model (block runs, m_f bisection, the transistor read path, the model in Icarus) | 5 | 1.7 to 2.1 | about 2.5 | 12 |
| snm, write_margin, standby, column configuration, flow, bist | 604 | | | 11 |
| faults: standby, March order, eight replica stacks (model at five corners), trim bit 2 past its register (trim_change at two corners) | 9 | | | 22 |
| total | | 223 to 266 in all | | about 370 |

Two changes pay for it. A mismatch sample no longer repeats its corner's search, which at the new tolerance would cost about 6 minutes a sample (150 minutes for 20), but reads at the code recorded for its corner, and the `recorded_code` row holds every corner run's searched code to that record. And signoff gets seven jobs rather than six: only the five macro runs hold 3.6 GB, every other run 1.7 GB or less, so five macro runs and two others fit in the 24.7 GB of the CI machine with 2 GB to spare. At the 87 % packing of earlier runs, seven jobs give about 6.1 busy cores, so the stage needs about an hour.

The first clean-clone `.ci/run` of this stage (466b7df, 2026-12-25 from 07:07 UTC) reached the end of the rows after 53 minutes with eight jobs, five macro runs of about 40 CPU minutes each setting the pace, and was stopped in its faults once the model bench had failed at ss_cold (Design failures, section Read state latch halfway at power-up). Its five faults each get one of the eight jobs, so the two replica faults run their five model runs one after another, about 18 minutes.

Memory is the peak that `/usr/bin/time -v` gave on `signoff sim`: 3.5 GB for a macro run, 1.6 to 1.7 GB for a trim, trim_change or model run, and little for the rest. A 2-core machine would need over three hours for the same work, past CI's two.
