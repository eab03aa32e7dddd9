# uctox_hv: `make` builds the library views into build/, `make check` tests them
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/src

CELLS := $(patsubst specs/%.yaml,uctox_hv__%,$(wildcard specs/*.yaml))
SOURCES := $(wildcard src/uctox/*.py src/uctox/tcl/*.tcl) template/uctox_hv.yaml $(wildcard rules/*.yaml)

CDL := $(CELLS:%=build/views/cdl/%.cdl)
GDS := $(CELLS:%=build/gds/%.gds)
MAG := $(CELLS:%=build/views/mag/%.mag)
LEF := $(CELLS:%=build/views/lef/%.lef) build/views/lef/uctox_hv_site.lef

.PHONY: all library views check test test-nwell signoff flexcell-trial clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: library

library: $(CDL) $(GDS) $(MAG) $(LEF) build/views/paths.md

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

build/views/lef/%.lef: build/gds/%.gds
	$(PY) -m uctox lef $*

build/views/paths.md: $(wildcard specs/*.yaml) $(SOURCES) $(VENV)/.installed
	$(PY) -m uctox paths $(CELLS)

# Retry the flexcell path on the inverter, in an environment of its own
flexcell-trial:
	$(PYTHON) -m venv build/flexcell/venv
	build/flexcell/venv/bin/pip install --quiet '.[flexcell]'
	build/flexcell/venv/bin/python doc/flexcell_trial.py build/flexcell/inv.gds
	klayout -b -r $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$(CURDIR)/build/flexcell/inv.gds \
		-rd top_cell=inv_x0 -rd report=$(CURDIR)/build/flexcell/drc.xml -rd feol=1 -rd beol=1 -rd offgrid=1

# Committed views are copies of the last build; signoff's rebuilt check holds them equal.
views: library
	mkdir -p views
	cp -r build/views/. views/

test: $(VENV)/.installed
	$(PY) -m pytest -q

test-nwell: $(VENV)/.installed
	$(PY) -m pytest -q tests/test_nwell_obs.py

signoff: library
	$(SIGNOFF) run signoff/uctox_hv.toml

check: test signoff

clean:
	rm -rf build
