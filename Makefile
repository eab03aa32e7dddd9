# uctox_hv: `make` builds the library views into build/, `make check` tests them
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src

LIBRARY_CELLS := $(patsubst specs/%.yaml,uctox_hv__%,$(wildcard specs/*.yaml))
# `make size CELLS="..."` narrows the cells that a step works on
CELLS := $(LIBRARY_CELLS)
# The tap, fill and decap cells have no signal pin, so they get no extraction or
# Liberty here; their Verilog model is their ports alone, written from the spec.
# The tie cell is extracted and modelled, but size, sizing-check and skew pass
# over every cell that is not logic (no timing arc), so it is never swept or benched.
NO_ARCS := uctox_hv__tapvpwrvgnd_% uctox_hv__fill_% uctox_hv__decap_%
TIMED := $(filter-out $(NO_ARCS),$(CELLS))
CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/uctox_hv.limits.toml)
SOURCES := $(sort $(shell find src/uctox -name '*.py' -o -name '*.tcl')) template/uctox_hv.yaml $(wildcard rules/*.yaml) \
	$(wildcard views/sizing.yaml)

CDL := $(CELLS:%=build/views/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
MAG := $(CELLS:%=build/views/mag/%.mag)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/uctox_hv_site.lef build/views/lef/uctox_hv.tlef
EXTRACTED := $(TIMED:%=build/extracted/%.spice)
# cell by cell, so that make -j starts a21oi's long workers first
LIB := $(foreach cell,$(TIMED),$(CORNERS:%=build/views/lib/%/$(cell).lib))
VERILOG := $(CELLS:%=build/views/verilog/%.v)
BENCHES := build/benches/skew_3v3.sp build/benches/skew_5v.sp
DATASHEETS := $(CELLS:%=build/views/datasheet/%.md)
HD_LIBERTY := $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

KIT_KLAYOUT := $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.tech/klayout/tech/$(or $(PDK),sky130A)
PLATFORM_VIEWS := build/platform/uctox_hv_cells.lef build/platform/setRC.tcl build/platform/make_tracks.tcl \
	build/platform/uctox_hv.lyt build/platform/uctox_hv.map $(CELLS:%=build/platform/gds/%.gds)
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RESULTS := build/block/work/results/uctox_hv/uctox_hv_ctl/base

.PHONY: stack-probe resistance-study all library drawn cell-views views check test test-nwell test-contacts test-signoff-figures signoff size sizing-check signoff-cells char-study \
	flexcell-trial clean platform block block-run
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: library

drawn: cell-views build/views/paths.md

cell-views: $(CDL) $(GDS) $(MAG) $(LEF)

# The views of the cells of one function or one supply alone (make drawn-a21oi,
# make drawn-5v), for a change that draws only them again
drawn-%: $(VENV)/.installed
	$(if $(filter uctox_hv__$*_% %_$*,$(LIBRARY_CELLS)),,$(error no cell of specs/ is a $* cell))
	$(MAKE) cell-views CELLS="$(filter uctox_hv__$*_% %_$*,$(LIBRARY_CELLS))"

library: drawn $(LIB) $(VERILOG) $(BENCHES) $(DATASHEETS) build/configuration/benches.ok

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build/views/cdl/%.cdl: specs/$$(subst uctox_hv__,,%).yaml $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox cdl $*

build/gds/%.gds: specs/$$(subst uctox_hv__,,%).yaml $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox gds $*

build/views/mag/%.mag: build/gds/%.gds
	$(PY) -m uctox mag $*

build/views/lef/uctox_hv_site.lef: template/uctox_hv.yaml $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox site

build/views/lef/uctox_hv.tlef: template/stack.yaml $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox techlef

build/views/lef/%.lef: build/gds/%.gds
	$(PY) -m uctox lef $*

build/views/paths.md: $(wildcard specs/*.yaml) $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox paths $(LIBRARY_CELLS)

# signoff reads the committed cell list, so every extraction first holds it to specs/
build/configuration/uctox_hv.cells.toml: $(wildcard specs/*.yaml) $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox signoff-cells $(LIBRARY_CELLS)

build/configuration/cells.ok: build/configuration/uctox_hv.cells.toml signoff/uctox_hv.cells.toml
	@cmp -s $^ || { echo "signoff/uctox_hv.cells.toml does not list the cells of specs/: run make signoff-cells"; exit 1; }
	touch $@

# Design step: writes the committed cell list of the signoff configuration
signoff-cells: build/configuration/uctox_hv.cells.toml
	cp $< signoff/uctox_hv.cells.toml

# Every decap and fill cell has its stand-in bench and rows, and no bench names a cell without a spec
build/configuration/benches.ok: $(wildcard specs/*.yaml) benches/decap.sp benches/fill_3v3.sp signoff/uctox_hv.toml \
		$(SOURCES) $(VENV)/.installed
	$(PY) -m uctox bench-cells $(LIBRARY_CELLS)
	mkdir -p $(@D)
	touch $@

build/extracted/%.spice: build/views/mag/%.mag build/views/cdl/%.cdl | build/configuration/cells.ok
	$(SIGNOFF) extract signoff/uctox_hv.toml $*

# One characterisation worker for each cell and corner; make -j N shares the cores.
define characterise
build/views/lib/$(1)/%.lib: build/extracted/%.spice $(SOURCES)
	$(PY) -m uctox char $$* $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call characterise,$(corner))))

# Design step: the table rule against its reference at a quarter of the step and
# twice the hold, for three cells at three corners
STUDY_CELLS := uctox_hv__inv_1 uctox_hv__nand2_1 uctox_hv__a21oi_1
STUDY_CORNERS := tt_025C_3v30 ss_100C_3v00 ff_n40C_5v50
define reference
build/char-reference/$(1)/%/results.json: build/extracted/%.spice $(SOURCES)
	$(PY) -m uctox char-reference $$* $(1)
endef
$(foreach corner,$(STUDY_CORNERS),$(eval $(call reference,$(corner))))

char-study: $(foreach cell,$(STUDY_CELLS),$(foreach corner,$(STUDY_CORNERS),build/char-reference/$(corner)/$(cell)/results.json \
		build/views/lib/$(corner)/$(cell).lib))
	mkdir -p reports
	$(PY) -m uctox char-study; status=$$?; cp build/reports/char_study.md reports/; exit $$status

# Design step: the delay that wire resistance adds to the widest inverters, on Magic's
# resistive extraction against signoff's C-only netlist
RESISTANCE_CELLS := uctox_hv__inv_4 uctox_hv__inv_8

resistance-study: $(foreach cell,$(RESISTANCE_CELLS),build/extracted/$(cell).spice build/views/lib/tt_025C_3v30/$(cell).lib)
	mkdir -p reports
	for cell in $(RESISTANCE_CELLS); do \
		$(PY) -m uctox resistance-study $$cell && cp build/reports/resistance_$$cell.md reports/ || exit 1; \
	done

# Design step: the schematic probe of the stack sizing rules, one ngspice worker a core
stack-probe: $(VENV)/.installed
	mkdir -p reports
	$(PY) -m uctox stack-probe $(shell nproc) && cp build/reports/stack_probe.md reports/

build/views/verilog/%.v: specs/$$(subst uctox_hv__,,%).yaml $(SOURCES) $(VENV)/.installed $$(call liberty_of,$$*)
	$(PY) -m uctox verilog $*

$(BENCHES) &: $(wildcard specs/*.yaml) $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox skew $(LIBRARY_CELLS)

# The kit's hd Liberty takes seconds to parse, so the figures of our cells' nearest
# hd cells are read from it once a build into a small file that every datasheet reads.
build/datasheet/hd_context.yaml: $(wildcard specs/*.yaml) src/uctox/views/datasheet.py $(HD_LIBERTY) $(VENV)/.installed
	$(PY) -m uctox hd-context $(LIBRARY_CELLS)

liberty_of = $(if $(filter $(NO_ARCS),$(1)),,$(foreach corner,$(CORNERS),build/views/lib/$(corner)/$(1).lib))

build/views/datasheet/%.md: build/views/lef/%.lef build/views/lef/uctox_hv_site.lef build/gds/%.gds \
		build/datasheet/hd_context.yaml $(SOURCES) $$(call liberty_of,$$*)
	$(PY) -m uctox datasheet $*

# Design step: solves each logic cell's P/N ratio and rewrites views/sizing.yaml
size: signoff-cells
	$(PY) -m uctox size $(TIMED)

# Sweeps each logic cell once around its recorded ratio; writes build/views/sizing.yaml
sizing-check: build/views/sizing.yaml

build/views/sizing.yaml: $(EXTRACTED) views/sizing.yaml
	$(PY) -m uctox sizing-check $(TIMED)

# Retry the flexcell path on the inverter, in an environment of its own
flexcell-trial:
	$(PYTHON) -m venv build/flexcell/venv
	build/flexcell/venv/bin/pip install --quiet '.[flexcell]'
	build/flexcell/venv/bin/python doc/flexcell_trial.py build/flexcell/inv.gds
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$(CURDIR)/build/flexcell/inv.gds \
		-rd top_cell=inv_x0 -rd report=$(CURDIR)/build/flexcell/drc.xml -rd feol=1 -rd beol=1 -rd offgrid=1

# OpenROAD-flow-scripts platform: cell LEF, RC, tracks, the kit's layer map and
# the GDS that Magic writes from each .mag, which is the layout signoff judges
platform: $(PLATFORM_VIEWS)

build/platform/uctox_hv_cells.lef build/platform/setRC.tcl build/platform/make_tracks.tcl &: template/stack.yaml \
		$(LEF) $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox platform

build/platform/uctox_hv.lyt: $(KIT_KLAYOUT).lyt
	mkdir -p $(@D)
	cp $< $@

build/platform/uctox_hv.map: $(KIT_KLAYOUT).map
	mkdir -p $(@D)
	cp $< $@

build/platform/gds/%.gds: build/views/mag/%.mag
	$(PY) -m uctox mag-gds $*

# The control block, placed and routed by the flow with a fixed seed, then
# checked for every row cell and timed at every corner. block-run takes the
# built views as they are.
block: build/block/block_timing.md

build/block/block_timing.md: $(LIB) $(PLATFORM_VIEWS) $(wildcard block/*) $(wildcard platform/uctox_hv/*)
	$(MAKE) block-run

block-run:
	$(PY) -m uctox block-cells block/uctox_hv_ctl.v
	rm -rf build/block
	mkdir -p build/block
	$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk UCTOX_ROOT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/build/block/work FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(shell nproc) > build/block/orfs.log 2>&1 \
		|| { tail -40 build/block/orfs.log; exit 1; }
	for kind in odb def gds v sdc; do cp $(BLOCK_RESULTS)/6_final.$$kind build/block/; done
	$(PY) -m uctox block-masters build/block/6_final.def build/platform/uctox_hv_cells.lef
	UCTOX_ROOT=$(CURDIR) CORNERS="$(CORNERS)" openroad -no_splash -exit block/sta.tcl > build/block/sta.log 2>&1 \
		|| { tail -40 build/block/sta.log; exit 1; }
	$(PY) -m uctox block-timing build/block/sta.log $(CORNERS)

# Committed views are copies of the last build; signoff's rebuilt check holds them equal.
views: library sizing-check block
	mkdir -p views benches reports
	cp -r build/views/. views/
	cp build/benches/*.sp benches/
	cp build/platform/setRC.tcl build/platform/make_tracks.tcl platform/uctox_hv/
	cp build/block/block_timing.md reports/
	cp build/configuration/uctox_hv.cells.toml signoff/

# pytest workers, one a core of the CI machine
TEST_WORKERS ?= 2

test: library block
	$(PY) -m pytest -q -n $(TEST_WORKERS) --ignore=tests/after_signoff

test-nwell: $(VENV)/.installed
	$(PY) -m pytest -q tests/test_nwell_obs.py

test-contacts: $(VENV)/.installed
	$(PY) -m pytest -q tests/test_contact_fill.py

signoff: library sizing-check block
	$(SIGNOFF) run signoff/uctox_hv.toml

# Tests that read the figures of the last signoff run
test-signoff-figures: $(VENV)/.installed
	$(PY) -m pytest -q tests/after_signoff

check: test signoff
	$(MAKE) test-signoff-figures

clean:
	rm -rf build
