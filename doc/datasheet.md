# lark-linebuf datasheet

lark-linebuf is a 16-word by 16-bit SRAM macro with one write port and one read port, built in SKY130 for the line buffer of an image sensor's pixel pipeline. It runs at 100 MHz from 1.62 to 1.98 V over -40 to 85 C. Each bit is an 8T cell, a 6T latch written differentially through two access devices, with a two-transistor read stack on a single-ended read bitline. The latch never sees the read bitline, so read SNM equals hold SNM. A word is one row, so a write always writes all 16 cells of its row and no cell is ever half-selected. The registers and timing logic are sky130_fd_sc_hd cells.

Every figure below names its source: the extracted leaves (the column, the replica column and the row driver drawn in Magic, extracted with capacitance only, inside the schematic of the rest of the macro), the schematic, or the model. The logic's sky130_fd_sc_hd cells are simulated as Magic extracts the kit's layouts, capacitance only, so every time that the logic sets carries the cells' junctions and inner wiring. Unless a figure says otherwise it comes from the clean-clone CI run of 83ad9e6 (2026-12-27), which ran `signoff run` on signoff/column.toml, linebuf.toml, replica_column.toml and row_driver.toml; the cell margins' means and sigmas are from the clean-clone CI run of cce43ad, and the run of 83ad9e6 gave the same mean minus 3 sigma. The trim, guard and macro decks run at a truncation-error tolerance of 1 with device bypass, and their time figures are held against runs at a quarter of their steps (README, section Time step).

## Ports

| pin | direction | function |
|---|---|---|
| clk | in | clock, both ports sample on its rising edge |
| wen | in | write enable, active high |
| waddr[3:0] | in | write row |
| wdata[15:0] | in | write data |
| ren | in | read enable, active high |
| raddr[3:0] | in | read row |
| rdata[15:0] | out | latched read data, drives one sky130_fd_sc_hd__inv_1 input; into a larger input, such as an inv_16, the read misses 4.0 ns at ss_cold |
| trim[2:0] | in | sense-timing code, lower clocks the sense latch earlier, 2 by default, registered at the clock |
| vdd, vss | supply | 1.62 to 1.98 V |

The test wrapper adds these pins around the macro.

| pin | direction | function |
|---|---|---|
| test_mode | in | test mode, active high |
| bist_start | in | starts the March C- self-test |
| test_trim[2:0] | in | sense-timing code in test mode, in place of trim |
| bist_done | out | self-test finished |
| bist_pass | out | self-test passed, to be read once bist_done has risen |

## Operation

### Write cycle

With wen high at a rising clock edge, waddr and wdata are registered. The write drivers pull one write bitline of each column low before the row's write wordline rises, the wordline opens for a window set by delay cells in the port timing, and the write precharge turns on again only after the far-end wordline is low. The whole row is written within the cycle.

### Read cycle

With ren high at a rising clock edge, raddr is registered and the read runs self-timed:

1. The read enable rises and the read-bitline precharge turns off.
2. The selected read wordline rises together with the replica wordline.
3. Each read bitline falls through its read stack or is held high by its half-keeper, and a skewed inverter senses the fall.
4. The replica bitline crosses the sense trip point first. The trim delay turns that crossing into sae, which clocks the 16 sense latches.
5. The read wordline falls, then the precharge turns on.

rdata changes only after sae and holds until the next read's sae, also through cycles with ren low. The macro bench checks rdata 0.3 ns before the next rising edge. A read of the row that is written in the same cycle is undefined. The macro bench's pattern reads a row no sooner than three cycles after writing it, so a read in the cycle after a write to the same row has not been simulated.

### Trim code

trim[2:0] sets the delay from the replica's crossing to sae. Code 0 fires sae from the replica wordline without waiting for the replica bitline, so it reads wrong at every corner. Each higher code adds one delay stage after the replica's crossing. The default code 2 is the lowest whose guard over m_f holds what mismatch asks for at every corner: 163.1 ps or more against 136 ps (Sense margin and trim codes). Code 1 also reads right at every corner without mismatch.

The trim pins are registered at the rising clock edge by three flip-flops in the read timing, and a read uses the code registered at its own edge. A change of the pins at any other time reaches only the next read, so the host can reload the code, and the tester can switch test_mode, while a read is in flight. A change inside the setup and hold window gives the next read an undefined code, which can mix old and new bits (a change from 3 to 4 can be taken as 0).

| corner | setup (ps) | hold (ps) | clock to register output (ps) |
|---|---|---|---|
| tt | -27 | 89 | 514 |
| ss_cold | -21 | 140 | 907 |
| ff_hot | -37 | 72 | 378 |
| sf_cold | 51 | 165 | 830 |
| fs_hot | -45 | 86 | 614 |

Setup and hold are measured between mid-supply crossings at the pins, clk and trim each driven through a sky130_fd_sc_hd__buf_2 from 100 ps source edges, and each is the worse of a rising and a falling pin. A change is taken when the register output moves within 110 % of its clean clock-to-output delay, and held off when the output moves by less than 10 % of the supply. A negative setup means that the pin may still change after the clock's crossing, since the register's own clock buffer delays its edge. The source is the read timing with its kit cells extracted, swept by the trim_change bench (`TRIM_CHANGE_SWEEP_ONLY=1 signoff sim signoff/linebuf.toml trim_change` at the five corners on 2026-12-26, 5 ps largest time step, each bisection over 800 ps in seven runs, so to 6.25 ps). The same sweep at a 1.25 ps step at sf_cold and ss_cold moved no figure by more than 0.3 ps. The worst corner is sf_cold, with 51 ps of setup and 165 ps of hold, so the trim pins must be stable from 75 ps before to 200 ps after the clock's rising edge, which leaves 24 ps over the setup and 35 ps over the hold at sf_cold, each more than three steps of the bisection, and more at every other corner. Only the five sign-off corners were swept.

The trim_change bench runs the trim bench's read path (read timing, decoder, replica and 16 reduced columns cut from the extracted column, with the extracted replica column and row drivers) at the trim deck's time step (50 ps largest step, truncation-error tolerance 1). It reads ones (row 15) three times and zeros (row 0) once while the trim pins change at every phase of the read: just outside the setup time before the edge, across the edge, and at the read enable, the wordline, the replica crossing, sae and 300 ps after sae. The changes run between 3 and 4, whose steps pass through code 0 since the falling bits move 100 ps ahead of the rising ones, and between 7 and 0. A change that would start within 220 ps of the one before it, plus the difference of the pin buffers' rise and fall delays, starts that long after it instead, so at ff_hot the change at the crossing comes up to 65 ps late and, in the read at code 0, the change at sae 195 ps late (the bench's trim_change_reads.txt lists each). It counts the rdata bits that come back wrong where a read at the constant code registered at the edge, in a second run, comes back right, and the largest difference of sae from that run.

CI runs the bench at ss_cold and ff_hot. In the clean-clone CI run of 83ad9e6 no bit came back wrong, and sae lay within 6.1 ps (ss_cold) and 3.7 ps (ff_hot) of the constant-code read. sf_cold has not been run, and no run at a quarter of the bench's step has been made on this read path; on the 0.55/0.60 read stack at code 4, a run at tt at a 2.5 ps step had put every sae within 7 ps of a 10 ps run's (extracted column, 2026-12-25). With bit 2 wired past its flip-flop, the planted fault of the bench, a change from 4 to 3 at the replica crossing drops the code to 0 while the replica wordline is high, and sae fires 374 ps early at ff_hot, where 16 bits read wrong, and 679 ps early at ss_cold, where code 0's sae still comes after the latest crossing and every bit reads right (`signoff sim` on a patched copy, 2026-12-27); the row fails at ff_hot.

In production the trim search steps the code down from 7 and stops at the first code whose read fails, then sets the code one guard step above the last pass. The die is rejected when its pass log is empty or garbled, when code 7 fails, when the last pass is at code 7, when code 0 passes, or when the log goes on after its first failing code. The tester writes the pass log from bist_pass, one line a code tried, 'CODE pass' or 'CODE fail', as production/trim_search.py describes; benches/bist/tester_tb.sv is that loop on the model.

### Test mode

With test_mode high, test_trim overrides trim and the March C- controller drives both ports. Accepting bist_start clears bist_done and bist_pass, so the tester must see bist_done low, then high, before it reads bist_pass. The controller and its wrapper were not in the tree of cce43ad. The trim records under Model come from them, on the model; the March C- bench, the reset test and the flow's figures are in the README's results.

## Timing

The read access is the latest time, over every read of the macro bench's pattern, from the clock's rising edge at the macro pin to the last changing rdata bit crossing half the supply toward its new value. Each rdata pin drives one sky130_fd_sc_hd__inv_1. The other columns give the latest times to the read enable (ren_en), the selected read wordline and sae. Every sense latch starts at the inverse of the first word read, so every bit of that read changes. The source is the extracted leaves at the default code 2, macro bench.

| corner | process | vdd (V) | temp (C) | to ren_en (ns) | to read wordline (ns) | to sae (ns) | read access (ns) | limit (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | 0.90 | 1.31 | 2.00 | 2.301 | 4.0 |
| ss_cold | ss, res and cap high | 1.62 | -40 | 1.52 | 2.16 | 3.19 | 3.710 | 4.0 |
| ff_hot | ff, res and cap low | 1.98 | 85 | 0.68 | 0.99 | 1.54 | 1.746 | 4.0 |
| sf_cold | sf | 1.62 | -40 | 1.34 | 1.88 | 2.76 | 3.183 | 4.0 |
| fs_hot | fs | 1.62 | 85 | 1.11 | 1.62 | 2.54 | 2.913 | 4.0 |

The worst read access is 3.710 ns at ss_cold. At tt it is 2.301 ns, inside the specification's stretch figure of 2.5 ns. The read access holds for one inv_1 input on each rdata pin. Into an inv_16 (about 33 fF) the latch's output takes 365 ps longer at ss_cold (0.86 against 0.49 ns, the model bench's latch deck at ss_cold with its inv_1 load swapped, on the same read path), which puts the read over 4.0 ns. The plot below is drawn from the same run (`make datasheet-plots`).

![Read access by corner](read_access.png)

Both ports run every cycle at 100 MHz. The macro bench runs 52 cycles at a 10 ns period, with every input changed on the falling clock edge through a sky130_fd_sc_hd__buf_2 from 100 ps edges. Input setup and hold times have not been characterized beyond that, except those of the trim pins (Trim code).

The macro runs printed design figures that have no limit of their own, each the worst over the five corners.

| figure | worst | corner |
|---|---|---|
| peak voltage on an unselected wordline, from the second cycle on | 16.9 mV | ff_hot |
| lowest voltage on the write bitline that must stay high, while the wordline is up | 1304 mV of 1620 mV | sf_cold |
| far-end write wordline falling to the write precharge turning on | 255 ps | ff_hot |
| sae rising to the read wordline falling | 676 ps | ff_hot |
| sae rising to the read precharge turning on | 998 ps | ff_hot |

The read state latch has no reset, and rdata is undefined until the first read after power-up. Earlier macro runs at ss_cold saw the latch come up set and fire one read in the first cycle, which the replica cleared within the cycle (Design failures, section Read path after the predecoder copy was removed). In the clean-clone CI run of cce43ad no read enable, read wordline or sae rose in the first 30 ns at any corner; the later runs were not looked at for it.

## Power and standby

Power is the macro's own supply averaged over the 16 cycles of the pattern that write and read at once, with a checkerboard and its inverse at 100 MHz. The input buffers and rdata loads of the bench are on a separate supply. The source is the extracted leaves, macro bench. The limit of 2.0 mW applies at tt.

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| power (mW) | 1.22 | 0.96 | 1.56 | 0.94 | 1.01 |

The array standby current is 0.0140 uA at ff_hot (1.98 V, 85 C) against a limit of 2.0 uA, from the schematic (standby bench). It counts the 256 cells' supply and everything that the precharge cells feed into the bitlines, with the wordlines low and the bitlines precharged. That includes the leakage of the 16 off write drivers (0.0020 uA), so it is an upper bound. The sense cells and wordline drivers draw 4.82 uA more in the same run. The decoders' other gates and the port timing are not in the standby bench, so no standby figure for the whole macro is given.

## Cell margins

The snm and write_margin benches run one schematic bitcell at 1.62 V, with 30 fixed-seed mismatch samples at each of the five corners at both -40 C and 85 C. Write margin is the highest write-bitline voltage that still writes. The table gives the worst corner of each figure (clean-clone CI run of cce43ad; the run of eacbe3b gave 454.1 mV for both SNMs and 466.2 mV for the write margin, at the same corners).

| figure | worst corner | mean (mV) | sigma (mV) | mean minus 3 sigma (mV) | limit (mV) |
|---|---|---|---|---|---|
| hold SNM | sf_cold, -40 C | 523.3 | 23.1 | 454.1 | 200 |
| read SNM, read wordline high | sf_cold, -40 C | 523.3 | 23.0 | 454.1 | 200 |
| write margin | fs_hot, -40 C | 571.0 | 34.9 | 466.1 | 250 |

![Butterfly curves](butterfly.png)

The plot shows the hold and read butterfly curves of five of the 30 samples at sf_cold and -40 C, from the lowest hold SNM to the highest.

The snm bench also prints the SNM with the write wordline high and both write bitlines at vdd, which has no limit. Its lowest sample is 78 mV, at sf_cold and 85 C. A written row never sees that state, because the write drivers act before the write wordline rises and the write precharge turns on only after it is low.

## Sense margin and trim codes

The sense margin is the time from sae to the latest of the 16 read-bitline crossings of the sense trip point. The trim bench reads back-to-back at every code from 7 down to 0 through the read timing, decoder with its extracted row drivers, the extracted replica column and 16 reduced columns cut from the extracted column, and hands the pass log to the production search. m_f, the smallest margin that still latches, comes from a bisection on one column, the other 15 columns loading sae and rpre_b as their capacitances. The guard is the margin at the default code less m_f, which the guard bench measures on its own from a read of zeros at code 3 and a read of ones at code 2. Every read starts with the dummy register of the read timing low, so each read of ones comes at the later of its two phases, and the margin is the same at either phase within 1 ps. The replica's twelve load stacks keep their gates at vss, like unselected rows. The trip point is a spare sense stage's, drawn as the column's, swept in a deck of its own. The source is the extracted leaves, trim bench, and the guard bench for the guard. The limit is 150 ps at the code that the search chooses.

| corner | trip point (mV) | margin at code 0 (ps) | first failing code | chosen code | margin at chosen code (ps) | margin at default code 2 (ps) | m_f (ps) | guard at code 2 (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 1046 | -25 | 0 | 2 | 308 | 308 | 125 | 182 |
| ss_cold | 790 | 17 | 0 | 2 | 497 | 497 | 190 | 305 |
| ff_hot | 1340 | -1 | 0 | 2 | 263 | 263 | 100 | 163 |
| sf_cold | 731 | 11 | 0 | 2 | 425 | 425 | 155 | 268 |
| fs_hot | 1087 | -3 | 0 | 2 | 427 | 427 | 205 | 220 |

![Sense margin by trim code](sense_margin.png)

The plot is drawn from the same run (`make datasheet-plots`).

In the mismatch run, 20 fixed-seed samples at ss_cold read at ss_cold's recorded code 2, and their margins lie between 394 and 527 ps. Each column is timed by its own sense stage: after the reads the same deck, on the sample's draws, sweeps every read bitline and takes each column's trip point where its own sense stage switches (769.3 to 809.4 mV over the 20 samples). delta, the extra delay of a sample's latest crossing over the same reads without mismatch, has a mean of 29.2 ps and a sigma of 31.0 ps (mean plus 3 sigma 122.2 ps). Ten samples at fs_hot, read at the default code 2, all read right, with margins of 337 to 457 ps (delta mean 23.5 ps, sigma 23.2 ps).

Code 0 reads wrong at every corner, with its sae at most 17 ps behind the latest crossing and so at least 100 ps short of m_f, and code 1 reads right at every corner without mismatch. The default code 2's guard over m_f, 163.1 ps or more, holds the 136 ps that the `default_guard` row keeps from the earlier stack's samples, at every corner; the guard spreads over the corners by 141.6 ps. A trimmed part gets one guard step above its last pass.

## Model

The real-number model (model/linebuf.sv) times a read as the sum of its steps: clock to read enable, enable to the wordline's half-current voltage, the bitline's fall to the sense trip point (C dV / I), the sense margin at the code and the latch. sae(code) is the replica's line, a base plus code times the step, at codes 1 to 7, and code 0's own time from the replica wordline at code 0. A read whose margin is below m_f returns 0 where 1 is stored, as the transistors do. The model bench takes every parameter from block runs at the same corner (the read port with the columns as their capacitances, one extracted column's bitline current and capacitance, the latch, and an m_f bisection) and compares the model with the transistor read path at the default code 2.

| corner | transistors (ns) | model fitted at the corner (ns) | error | model from its committed corner file (ns) | error |
|---|---|---|---|---|---|
| tt | 2.285 | 2.276 | 0.37 % | 2.276 | 0.37 % |
| ss_cold | 3.689 | 3.665 | 0.65 % | 3.665 | 0.65 % |
| ff_hot | 1.736 | 1.727 | 0.50 % | 1.727 | 0.50 % |
| sf_cold | 3.104 | 3.146 | 1.37 % | 3.146 | 1.37 % |
| fs_hot | 2.902 | 2.875 | 0.93 % | 2.875 | 0.93 % |

The figures are from the model bench. The model fits sae's line over codes 6, 4, 3 and 1 and times code 0 on its own, each read at both phases of the dummy register after a warm-up read. The transistor figure comes from the trim bench's deck reading zeros, ones and zeros, which reads faster than the macro pattern. When either side reads wrong at the default code, the bench prints which (transistor_read_correct, model_read_correct) and leaves the error unprinted, so the row fails. The bench also runs the model from its committed corner file, model/corners/CORNER.args, and the project row `committed_model_agreement` holds that read within 10 % of the transistors', so a read path that moves without the files being typed out again fails in CI.

### Corner files and records

model/corners/CORNER.args hold the model's ten parameters at each sign-off corner, as plusargs of model/linebuf.sv (`vvp ... $(grep -v '#' model/corners/ss_cold.args)`). `make model-records` makes its own `signoff sim` run of the model and trim benches at the five corners and types them out from its model benches (`scripts/model_records.py corners`); the committed files come from such a run on 2026-12-26 on the read path committed as 67fb76d (model against extracted leaves), the read path of this datasheet. From that run, scripts/model_records.py runs a whole March C- on the model at every corner and code, through the test wrapper with test_trim set, and then the tester loop (benches/bist/tester_tb.sv), which steps test_trim down from 7, starts the test, writes a pass log line from bist_pass and stops at the first fail. The production search (production/trim_search.py) picks the code from that log, and the record compares it with the code that the trim bench's search picks on the transistors at the same corner:

| corner | March C- on the model, codes 7 to 0 | model's first failing code | model's chosen code | trim bench's first failing code | trim bench's chosen code |
|---|---|---|---|---|---|
| tt | pass to 1, fail at 0 | 0 | 2 | 0 | 2 |
| ss_cold | pass to 1, fail at 0 | 0 | 2 | 0 | 2 |
| ff_hot | pass to 1, fail at 0 | 0 | 2 | 0 | 2 |
| sf_cold | pass to 1, fail at 0 | 0 | 2 | 0 | 2 |
| fs_hot | pass to 1, fail at 0 | 0 | 2 | 0 | 2 |

The model picks the transistors' code at every corner. Its margin at code 2 is still high at the hot corners and at tt (327.9 against 307.7 ps at tt, 287.5 against 262.9 ps at ff_hot, 465.6 against 425.7 ps at fs_hot, and within 4.2 ps at ss_cold and sf_cold, model bench in the same run), but no decision turns on it: code 0 fails on its own path in both, and code 1 clears m_f on the transistors by 77.1 ps at tt and by more elsewhere. On the read path before the trim register, the 0.65/0.40 stack and code 2, the model had picked code 3 at ff_hot where the transistors picked 4 (Design failures, section Model's trim code one below the transistors' at ff_hot).

## Open items

- Read access is 3.710 ns at ss_cold and 2.301 ns at tt, over the plan's 3.3 and 2.0 ns (the specification's 4.0 ns limit and its stretch row of 2.5 ns at tt are met). The clock to read enable path takes 1.52 ns at ss_cold against its 1.00 ns budget.
- The drawn row driver takes the far read wordline up in 346.4 ps at ss_cold against the 340.2 ps that its own row allows, which stands in `signoff/pending`.
