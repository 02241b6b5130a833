# Build and test lark-linebuf. Netlists come from the xschem leaf cells; the levels above are hand-written SPICE.

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bitcell replica_cell rbl_precharge rbl_sense wbl_precharge write_driver row_driver
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
# A macro run on the extracted column holds 4.05 GB and a trim run 1.96 GB (ngspice holds about 0.8 MB for
# each transistor instance, and the row decoder's larger cells added about 540 to a macro run). There are five macro
# runs, one a corner, and signoff starts them first, so it gets five jobs for them and one for each further
# 1.96 GB after 1 GB for the system, and never more jobs than cores: seven on the 25.3 GB, 8-core CI machine.
# Eight jobs overfilled it once the decoder grew: the clean-clone CI run of 96afe56 lost a macro run.
JOBS := $(shell n=$$(nproc); m=$$(awk '/MemTotal/ {print 5 + int(($$2 * 1.024 - 5 * 4050000 - 1000000) / 1960000)}' /proc/meminfo); j=$$(( n < m ? n : m )); echo $$(( j < 1 ? 1 : j )))

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_LEAVES := bitcell rbl_precharge rbl_sense wbl_precharge write_driver

.PHONY: all netlists generated test signoff check macro-tt layout clean

all: netlists

netlists: $(NETLISTS)

# xschem exits non-zero on a pin mismatch between symbol and schematic, so the rule fails with it
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/netlist $< </dev/null
	@grep -q '^\.subckt $* ' $@

# generated netlists must equal what their scripts type out now
generated:
	@mkdir -p build/generated
	cd scripts && $(PYTHON) -c 'import gen_linebuf; print(gen_linebuf.netlist(), end="")' > ../build/generated/linebuf.spice
	cd scripts && $(PYTHON) -c 'import gen_macro_stimulus; print(gen_macro_stimulus.stimulus(), end="")' > ../build/generated/macro_stimulus.sp
	diff -q build/generated/linebuf.spice spice/linebuf.spice
	diff -q build/generated/macro_stimulus.sp benches/macro_stimulus.sp

test: netlists generated
	$(PYTHON) -m pytest -q tests

signoff: netlists generated layout
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config -j $(JOBS) || exit 1; done

layout: $(COLUMN_LEAVES:%=build/netlist/%.spice) build/netlist/row_driver.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl </dev/null
	@test -s build/layout/column.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/replica_column.tcl </dev/null
	@test -s build/layout/replica_column.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/row_driver.tcl </dev/null
	@test -s build/layout/row_driver.mag

check: test signoff

macro-tt: netlists layout
	signoff sim signoff/linebuf.toml macro --corner tt

# The full trim deck (16 whole columns) against the reduced one that CI runs, outside CI. The comparison
# reads both decks' printed figures, so a run that stops early fails it.
.PHONY: trim-compare
trim-compare: netlists layout
	-TRIM_DECK=full signoff sim signoff/linebuf.toml trim --corner tt,ss_cold --samples 0 -j 2 --out build/trim_compare/full
	-TRIM_DECK=reduced signoff sim signoff/linebuf.toml trim --corner tt,ss_cold --samples 0 -j 2 --out build/trim_compare/reduced
	$(PYTHON) scripts/trim_bench.py compare build/trim_compare/full/spec/trim build/trim_compare/reduced/spec/trim tt ss_cold

# The trim, guard and macro benches at their time step and at a quarter of it, at tt, ss_cold, ff_hot and fs_hot,
# outside CI. Every time figure must agree within 10 ps and every decision exactly (scripts/step_check.py). The
# quarter-step macro runs take over an hour each, and the target runs three jobs for each tree.
.PHONY: step-check
step-check: netlists layout
	$(PYTHON) scripts/step_check.py build/step_check 3

# m_f with the 15 idle columns lumped, as CI runs it, against m_f with them whole, at the five corners, outside CI.
# It reads the trim runs' headers and netlists of build/records (make model-records), and fails on a difference
# over two bisection steps.
.PHONY: mf-compare
mf-compare:
	$(PYTHON) scripts/mf_compare.py build/records build/mf_compare

# The shortest benches once at each crossing of the specification's ranges, outside CI. The column's
# configuration also holds tt, which kind analog needs, so the corners are named here. Both
# configurations run even when the first misses a row, and the target then fails.
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,sf_hot,fs_cold,ff_rc_high,ss_rc_low

.PHONY: crossings
crossings: netlists layout
	@status=0; \
	signoff sim crossings/linebuf.toml snm write_margin standby timing --corner $(CROSSINGS) -j 3 --out build/crossings/linebuf || status=1; \
	signoff sim crossings/column.toml column --corner $(CROSSINGS) -j 3 --out build/crossings/column || status=1; \
	exit $$status

# The self-test bench on the model, as signoff runs it
.PHONY: bist
bist:
	$(PYTHON) scripts/bist_bench.py build/bist

# The stock OpenROAD flow on the self-test logic, as signoff runs it
.PHONY: flow
flow:
	$(PYTHON) scripts/flow_bench.py

# The model's records, outside CI: the model and trim benches at every corner, model/corners/*.args typed
# out from that run's model benches, then a whole March C- on the model at every corner and code, and the
# tester loop's pass log through the production search against the trim bench's code on the transistors.
.PHONY: model-records
model-records: netlists layout
	signoff sim signoff/linebuf.toml model trim --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0 -j 5 --out build/records
	$(PYTHON) scripts/model_records.py corners build/records
	$(PYTHON) scripts/model_records.py build/records build/model_records

# The wire budget of the drawn core at ss_cold and ff_hot, from the kit's Liberty and sheet resistances (doc/wire_budget.md)
.PHONY: wire-budget
wire-budget:
	$(PYTHON) scripts/wire_budget.py

# Datasheet plots from a finished sign-off run, outside CI (needs matplotlib)
.PHONY: datasheet-plots macro-area
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/linebuf doc

macro-area: layout
	$(PYTHON) scripts/macro_area.py

clean:
	rm -rf build
