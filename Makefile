# Build and test lark-linebuf. Netlists come from the xschem leaf cells; the levels above are hand-written SPICE.

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bitcell replica_cell rbl_precharge rbl_sense wbl_precharge write_driver
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
# every macro-sized ngspice run holds about 3.4 GB, so at most five run at once on a 24 GB machine
JOBS := $(shell n=$$(nproc); echo $$(( n < 5 ? n : 5 )))

.PHONY: all netlists generated test signoff check macro-tt clean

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

signoff: netlists generated
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config -j $(JOBS) || exit 1; done

check: test signoff

macro-tt: netlists
	signoff sim signoff/linebuf.toml macro --corner tt

clean:
	rm -rf build
