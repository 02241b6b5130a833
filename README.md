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
| sense margin at the chosen trim code | 150 ps | see the trim table | trim |

Read access and errors at each corner (macro bench, default trim code 2):

| corner | read access (ns) | errors | power (mW) |
|---|---|---|---|
| tt | 2.36 | 0 | 0.77 |
| ss_cold | 3.78 | 0 | 0.59 |
| ff_hot | 1.80 | 0 | 1.02 |
| sf_cold | 3.31 | 0 | 0.58 |
| fs_hot | 2.89 | 0 | 0.64 |

The macro bench also prints design figures that have no limit of their own. Over the five corners: the peak voltage on an unselected wordline stays at or below 16 mV, the write bitline that must stay high never falls below 1.19 V while the wordline is up, the write precharge turns on 172 ps or more after the far-end write wordline falls, and the read precharge turns on 745 ps or more after sae rises.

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

The macro bench sets the CI budget. One macro run (52 cycles, 532 ns) took 11.5 CPU minutes at tt, measured with `signoff sim signoff/linebuf.toml macro --corner tt` while other simulations shared the machine.
