# lark-linebuf

lark-linebuf is a 16-word by 16-bit SRAM macro with one write port and one read port, for the line buffer of an image sensor's pixel pipeline. It is built in SKY130 from nfet_01v8 and pfet_01v8 devices, with sky130_fd_sc_hd cells for its registers and timing logic, and runs at 100 MHz from 1.62 to 1.98 V over -40 to 85 C. Both ports sample on the rising clock edge. A read of the row that is written in the same cycle is undefined.

Each bit is an 8T cell: a 6T latch written differentially through two access devices, and a two-transistor read stack (0.55/0.60 um) on a single-ended read bitline. The latch never sees the read bitline, so read SNM equals hold SNM. A read is self-timed. A replica bitline with four always-on stacks crosses the sense trip point well ahead of any data bitline, and a delay set by a 3-bit trim code (lower is earlier) turns that crossing into the sense-latch clock, sae. The default code on the pins is 4.

```
 clk  wen waddr[3:0] wdata[15:0]          ren raddr[3:0]        trim[2:0]
  |    |      |          |                  |      |                |
 +----------------------------------------------------------------------+
 | port_timing: registers, dummy register, write and read sequencing    |
 +----------------------------------------------------------------------+
   | wen_en, wa        | wdrv, d/db, wpre_b   | ren_en, ra     | rpre_b   | rwl_rep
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

Figures come from the extracted column wherever a bench simulates one (macro and trim) and from the schematic elsewhere. Each names its bench: `signoff sim signoff/linebuf.toml BENCH` for the macro, trim, snm, write_margin and standby benches, and `signoff run signoff/column.toml` for the drawn column. The runs were made on this tree on 2026-12-24.

| figure | limit | value | source | bench and corner |
|---|---|---|---|---|
| errors, checkerboard and inverse with reads beside writes | 0 | 0 at every corner | extracted column | macro, all five corners |
| read access, clock to latched rdata, default code 4 | 4.0 ns | 3.87 ns (ss_cold) | extracted column | macro, all five corners |
| read access at typical (stretch) | 2.5 ns | 2.40 ns | extracted column | macro, tt |
| power, simultaneous read and write at 100 MHz | 2.0 mW | 0.94 mW | extracted column | macro, tt |
| hold and read SNM at 1.62 V, mean minus 3 sigma, worst corner | 200 mV | 454 mV (sf_cold) | schematic | snm, 30 samples at each corner and temperature |
| write margin at 1.62 V, mean minus 3 sigma, worst corner | 250 mV | 466 mV (fs_hot) | schematic | write_margin, 30 samples at each corner and temperature |
| array standby at 1.98 V, 85 C | 2.0 uA | 0.014 uA | schematic | standby, ff_hot |
| sense margin at the code that the search chooses | 150 ps | @@SENSE@@ | extracted column | trim, all five corners |
| drawn column, DRC, LVS and function | 0 errors | SIGNOFF PASS, 0 errors at tt, ss_cold, ff_hot | extracted column | `signoff run signoff/column.toml` |

The read path at each corner, from the same macro runs (extracted column, default code 4). Each time is the latest over every read of the pattern, from the clock's rising edge at the macro pin.

| corner | to ren_en (ns) | to read wordline (ns) | to sae (ns) | to rdata, read access (ns) | power (mW) |
|---|---|---|---|---|---|
| tt | 0.64 | 1.03 | 2.11 | 2.40 | 0.94 |
| ss_cold | 1.11 | 1.72 | 3.37 | 3.87 | 0.73 |
| ff_hot | 0.50 | 0.81 | 1.63 | 1.82 | 1.24 |
| sf_cold | 0.93 | 1.48 | 2.90 | 3.26 | 0.72 |
| fs_hot | 0.79 | 1.26 | 2.61 | 2.94 | 0.78 |

The architecture's budget (section Budgets) asks for 3.2 ns or less on the schematic before layout, so that extraction has 20 % of the limit to use. That is not met. The schematic macro with the bitline wire estimates, the predecoder copy removed and the old trim step read in 3.62 ns at ss_cold and 2.22 ns at tt at code 2, and once the drawn column's 35 fF read bitline was in, code 2 read wrong at tt, ss_cold and ff_hot and fs_hot needed code 4. The extracted read access at ss_cold is 3.87 ns, under the 4.0 ns limit by 0.13 ns. The trim bench shows where the time goes: m_f, the smallest margin that still latches, is @@MF@@, and fs_hot needs four steps above code 0 because its read stack is the slowest while the replica's logic path is not. This is in `signoff/pending` as `read_access_budget`.

The macro bench also prints design figures that have no limit of their own. Over the five corners, from the second cycle on, the peak voltage on an unselected wordline stays at or below 24 mV, the write bitline that must stay high never falls below 1.10 V while the wordline is up, the write precharge turns on 165 ps or more after the write wordline falls, and the read precharge turns on 762 ps or more after sae rises. In the first cycle after power-up the read state latch can come up set and fire one read (seen at ss_cold), which the replica clears within the cycle.

@@TRIM@@

The drawn column is 4.60 um wide and 70.91 um tall (326.2 um2, from LVS). The bitcell is 4.60 by 3.22 um (14.8 um2). Its read bitline carries 20.8 fF of extracted wiring, against 7.2 fF estimated on the schematic, and 35 fF in all with the devices.

![Drawn column](doc/column_layout.png)

The crossings outside the sign-off corners are in `doc/crossings.md` (`make crossings`). Every row held at all seven.

## Use

The project needs the sign-off command `signoff`, ngspice, xschem and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means every open item is on the pending list, `signoff/pending`.

Run the whole macro at the typical corner:

    make macro-tt

Build everything and run the tests and the sign-off, as CI does:

    make check

## Files

| folder | contents |
|---|---|
| xschem | leaf cells: bitcell, replica_cell, rbl_precharge, rbl_sense, wbl_precharge, write_driver |
| spice | hand-written levels above: column, replica_column, row_decoder, write_timing, read_timing, port_timing; linebuf is typed out by scripts/gen_linebuf.py |
| benches | ngspice decks: macro (its stimulus typed out by scripts/gen_macro_stimulus.py), snm, write_margin, standby, column, timing |
| scripts | bench post-processing, the trim bench and the production trim search |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review and design failure notes |

## CI

`.ci/run` installs what it uses and runs `make check`: the netlists from the xschem schematics, a check that the generated netlists match their scripts, the pytest tests, then `signoff run` on each configuration in `signoff/`. SIGNOFF OPEN passes CI and SIGNOFF FAIL fails it.

The macro bench sets the CI budget. One macro run (52 cycles, 532 ns) took 11.5 CPU minutes at tt with ngspice's default reltol, measured with `signoff sim signoff/linebuf.toml macro --corner tt` while other simulations shared the machine. With reltol=3e-4, which the configuration now uses for timing accuracy, five macro runs in parallel took about 20 minutes each, so M is about 15 to 20 CPU minutes and above the 12 minutes that the plan allows. A trim run at one corner (18 read cycles) took about 8 minutes, and a mismatch sample adds a 4-cycle run to its own search.

Each macro-sized ngspice run holds about 3.4 GB, so the Makefile limits signoff to five parallel runs. Estimated from these runs, a whole `signoff run` takes about 80 to 90 minutes on this 8-core machine, mostly the 20 trim samples. No whole run was completed before this was written: the first was lost to the out-of-memory killer and the second to a missing standard cell in the trim bench's cell list. On a 2-core machine the run would not fit CI's two hours, so the macro pattern and the trim schedule must be shortened further before anything else is added.
