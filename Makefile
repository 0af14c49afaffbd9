PYTHON ?= python3.11
VENV := .venv
LONGEM := $(VENV)/bin/longem
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
CELLS := cmbias
BENCHES := $(wildcard $(CELLS:%=benches/%/*.sch))

.PHONY: all env tables size designs views layout extract benches signoff test clean

all: tables designs signoff

env: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Rebuilds only the tables whose grid or kit model files changed.
tables: env
	$(LONGEM) tables

# The committed parameters are the design database that views and layout read.
# size writes them in place for a designer, and designs writes fresh copies
# under build/designs, which sign-off holds equal to the committed ones.
size: tables
	$(LONGEM) size cmbias
	$(LONGEM) compensate cmbias

designs: tables
	$(LONGEM) size cmbias --out build/designs
	$(LONGEM) compensate cmbias --sized build/designs/cmbias.sized.toml --out build/designs

views: env
	$(foreach cell,$(CELLS),$(LONGEM) views $(cell) &&) true

# Without the kit's files Magic falls back to its minimum technology and still
# exits 0, so they are checked first, and an old GDS is removed so that it
# cannot pass for a new one.
layout: views
	@$(foreach file,$(MAGICRC) $(MAGIC_TECH),{ test -f $(file) || { echo "layout: $(file) does not exist (PDK_ROOT must hold sky130A)" >&2; false; }; } &&) true
	mkdir -p build/gds
	rm -f $(CELLS:%=build/gds/%.gds)
	$(foreach cell,$(CELLS),magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(cell).tcl < /dev/null &&) true
	@$(foreach cell,$(CELLS),{ test -s build/gds/$(cell).gds || { echo "layout: Magic wrote no build/gds/$(cell).gds" >&2; false; }; } &&) true

# The loop bench's second simulation in make test reads this netlist.
extract: layout
	$(foreach cell,$(CELLS),signoff extract signoff/$(cell).toml $(cell) &&) true

# CI starts with an empty HOME, so xschem gets one under build/ that already
# holds .xschem. Undo is kept in memory, as xschem runs that start in the same
# second can otherwise fail.
BENCH_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(BENCH_HOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

# A bench whose code block is lost still netlists, and ngspice would then run
# its deck without measuring anything.
CONTROL_BLOCK = { grep -qi '^[.]control' $(1) && grep -qi '^[.]endc' $(1) || { echo "benches: $(1) has no .control block" >&2; false; }; }

benches: views
	test -n "$(BENCHES)"
	mkdir -p $(BENCH_HOME)/.xschem $(sort $(dir $(BENCHES:%=build/%)))
	rm -f $(BENCHES:%.sch=build/%.spice)
	$(foreach bench,$(BENCHES),$(XSCHEM) -o $(CURDIR)/build/$(dir $(bench)) -N $(notdir $(bench:.sch=.spice)) $(bench) &&) true
	$(foreach bench,$(BENCHES),test -s build/$(bench:.sch=.spice) &&) true
	@$(foreach bench,$(BENCHES),$(call CONTROL_BLOCK,build/$(bench:.sch=.spice)) &&) true

signoff: layout benches
	$(foreach cell,$(CELLS),signoff run signoff/$(cell).toml &&) true

test: tables extract
	$(VENV)/bin/python -m pytest -q

clean:
	rm -rf build
