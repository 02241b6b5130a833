# lark-linebuf

lark-linebuf is a 16-word by 16-bit SRAM macro with one write port and one read port, for the line buffer of an image sensor's pixel pipeline. It is built in SKY130 from nfet_01v8 and pfet_01v8 devices, with sky130_fd_sc_hd cells for its registers and timing logic, and runs at 100 MHz from 1.62 to 1.98 V over -40 to 85 C. Both ports sample on the rising clock edge. A read of the row that is written in the same cycle is undefined.

Each bit is an 8T cell: a 6T latch written differentially through two access devices, and a two-transistor read stack on a single-ended read bitline. The latch never sees the read bitline, so read SNM equals hold SNM. A read is self-timed. A replica bitline with four always-on stacks crosses the sense trip point well ahead of any data bitline, and a delay set by a 3-bit trim code (lower is earlier) turns that crossing into the sense-latch clock, sae.

```
 clk  wen waddr[3:0] wdata[15:0]          ren raddr[3:0]        trim[2:0]
  |    |      |          |                  |      |                |
 +----------------------------------------------------------------------+
 | port_timing: registers, dummy register, write and read sequencing    |
 +----------------------------------------------------------------------+
   | wen_en, wa        | wdrv, d/db, wpre_b   | ren_en, ra     | rpre_b   | rwl_rep
 +---------+   +--------------------------------+   +---------+  +-------------+
 | write   |   | column x16: 16 bitcells,       |   | read    |  | replica     |
 | decoder |-->| write precharge and driver,    |<--| decoder |  | column,     |
 +---------+   | read precharge, half-keeper,   |   +---------+  | trim delay  |
               | skewed inverter, sense latch   |<------ sae -----+-------------+
               +---------------+----------------+
                               v rdata[15:0]
```

## Results

Every figure below is from the schematic with estimated wire loads; nothing is drawn or extracted yet. Each names the bench that made it under `signoff run signoff/linebuf.toml` (macro, snm, write_margin, standby) or `signoff sim` (where marked).

| figure | limit | value | bench and corner |
|---|---|---|---|
| errors, checkerboard and inverse with reads beside writes | 0 | 0 at every corner | macro, all five corners |
| read access, clock to latched rdata | 4.0 ns | 3.78 ns (ss_cold) | macro, all five corners |
| read access at typical (stretch) | 2.5 ns | 2.36 ns | macro, tt |
| power, simultaneous read and write at 100 MHz | 2.0 mW | 0.77 mW | macro, tt |
| hold and read SNM at 1.62 V, mean minus 3 sigma, worst corner | 200 mV | 454 mV (sf_cold, -40 C) | snm, 30 samples at each corner and temperature (`signoff sim`) |
| write margin at 1.62 V, mean minus 3 sigma, worst corner | 250 mV | 466 mV (fs_hot, -40 C) | write_margin, 30 samples at each corner and temperature (`signoff sim`) |
| array standby at 1.98 V, 85 C | 2.0 uA | 0.014 uA | standby, ff_hot (`signoff sim`) |
| sense margin at the code that the search chooses | 150 ps | 335 ps (ff_hot) | trim, all five corners (`signoff sim`) |

Read access and errors at each corner (macro bench, default trim code 2):

| corner | read access (ns) | errors | power (mW) |
|---|---|---|---|
| tt | 2.36 | 0 | 0.77 |
| ss_cold | 3.78 | 0 | 0.59 |
| ff_hot | 1.80 | 0 | 1.02 |
| sf_cold | 3.31 | 0 | 0.58 |
| fs_hot | 2.89 | 0 | 0.64 |

The macro bench also prints design figures that have no limit of their own. Over the five corners: the peak voltage on an unselected wordline stays at or below 16 mV, the write bitline that must stay high never falls below 1.19 V while the wordline is up, the write precharge turns on 172 ps or more after the far-end write wordline falls, and the read precharge turns on 745 ps or more after sae rises.

The trim bench reads back-to-back at every code from 7 down through the real read timing, decoder, 16 columns and replica, and hands the pass log to the production search (`scripts/trim_search.py`). Figures from `signoff sim signoff/linebuf.toml trim --corner X --samples 0`:

| corner | trip point (mV) | first failing code | chosen code | margin at chosen code (ps) | margin at code 2 (ps) | smallest step (ps) |
|---|---|---|---|---|---|---|
| tt | 1013 | 1 | 3 | 653 | 412 | 240 |
| ss_cold | 746 | 0 | 2 | 778 | 778 | 367 |
| ff_hot | 1320 | 0 | 2 | 335 | 335 | 182 |
| sf_cold | 705 | 0 | 2 | 775 | 775 | 286 |
| fs_hot | 1042 | 1 | 3 | 742 | 441 | 298 |

Code 0 reads wrong at every corner and the step is monotonic. The 20-sample mismatch run at ss_cold (sense_margin_mismatch) is part of `signoff run` and was not completed here; see CI.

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
