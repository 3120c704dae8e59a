# Plexbit: build the library from source, test it and run sign-off

# the project's own Python, made on first use: the kit's klayout module and pytest
HOST_PYTHON ?= python3
VENV := build/venv
VENV_READY := $(VENV)/.installed
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff

CELLS := px_wld_2 px_rdrv_1 px_bit_1
STUDY := tgff_latch passff_latch piff_latch aeff_latch lvff_latch nedff_latch
SOURCES := $(wildcard plexbit/*.py) rules/sg13g2.toml

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB := build/lib/plexbit_tt_1p20V_25C.lib build/lib/plexbit_ss_1p08V_125C.lib
LEF := $(CELLS:%=build/lef/%.lef) build/lef/px_site.lef
STUDY_GDS := $(STUDY:%=build/study/gds/%.gds)
STUDY_LEF := $(STUDY:%=build/study/lef/%.lef)

.PHONY: all gds lef lib verilog study study-results views test unit signoff pending clean venv \
	array pin-access pictures bench-characterise
.DELETE_ON_ERROR:

all: gds lef study lib array

gds: $(GDS)
lef: $(LEF)
lib: $(LIB)

venv: $(VENV_READY)

$(VENV_READY): pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

# candidate latches of the storage study, drawn but not part of the library
study: $(STUDY_GDS) $(STUDY_LEF) build/lef/px_site.lef

$(STUDY_GDS): build/study/gds/%.gds: study/%.spice study/%.py $(SOURCES) | $(VENV_READY)
	$(PYTHON) -m plexbit draw $* --cells-dir study --out build/study/gds

$(STUDY_LEF): build/study/lef/%.lef: build/study/gds/%.gds study/%.py | $(VENV_READY)
	$(PYTHON) -m plexbit lef $* --cells-dir study --gds build/study/gds --out build/study/lef

build/gds/%.gds: cells/%.spice cells/%.py $(SOURCES) | $(VENV_READY)
	$(PYTHON) -m plexbit draw $*

build/lef/%.lef: build/gds/%.gds cells/%.py | $(VENV_READY)
	$(PYTHON) -m plexbit lef $*

build/lef/px_site.lef: $(SOURCES) | $(VENV_READY)
	$(PYTHON) -m plexbit site-lef

# Liberty at tt and ss, characterised on the netlists that signoff extracts
build/extracted/%.spice: build/gds/%.gds cells/%.spice lef/%.lef
	$(SIGNOFF) extract signoff/plexbit.toml $*

$(LIB) &: $(EXTRACTED) $(CELLS:%=cells/%.py) plexbit/characterise.py plexbit/cellspec.py | $(VENV_READY)
	$(PYTHON) -m plexbit characterise $(CELLS) --out build/lib

# the characteriser's time on the cores it is given (taskset -c 0,1 make bench-characterise), by
# cell and arc family
bench-characterise: $(EXTRACTED) | $(VENV_READY)
	$(PYTHON) -m plexbit.char_bench $(CELLS)

# behavioural models: cells/NAME.v with specify delays from the tt Liberty
verilog: $(CELLS:%=verilog/%.v)

$(CELLS:%=verilog/%.v): verilog/%.v: lib/plexbit_tt_1p20V_25C.lib cells/%.v plexbit/specify.py | $(VENV_READY)
	$(PYTHON) -m plexbit.specify lib/plexbit_tt_1p20V_25C.lib cells verilog $*

# committed views, renewed from the build
views: lef lib
	cp $(LEF) lef/
	mkdir -p lib
	cp $(LIB) lib/
	$(MAKE) verilog

# the 8x8 register file through ORFS, at the core width committed in flow/px_rf8x8.mk; the
# flow runs in a make of its own, so that none of this file's settings reach it
ARRAY := px_rf8x8
ARRAY_DIR := build/array/$(ARRAY)
ARRAY_FINAL := $(ARRAY_DIR)/flow/results/ihp-sg13g2/$(ARRAY)/base
# two threads everywhere, as in CI, so that the committed width routes the same on every machine
ARRAY_CORES := 2
include flow/$(ARRAY).mk

array: $(ARRAY_DIR)/6_final.odb

$(ARRAY_DIR)/$(ARRAY).v: plexbit/array.py plexbit/block.py flow/$(ARRAY).mk $(CELLS:%=lef/%.lef) | $(VENV_READY)
	$(PYTHON) -m plexbit array 8 8 --width $(CORE_WIDTH_UM) --out $(ARRAY_DIR)

$(ARRAY_DIR)/6_final.odb: $(ARRAY_DIR)/$(ARRAY).v $(GDS) lef/px_site.lef lib/plexbit_tt_1p20V_25C.lib \
		$(wildcard flow/*.tcl) flow/config.mk
	rm -rf $(ARRAY_DIR)/flow $(ARRAY_DIR)/6_final.*
	mkdir -p $(ARRAY_DIR)/flow
	cd $(ARRAY_DIR)/flow && env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath flow/config.mk) ARRAY=$(ARRAY) NUM_CORES=$(ARRAY_CORES) > flow.log 2>&1 \
		|| { tail -30 flow.log; exit 1; }
	for view in odb gds v spef sdc; do cp $(ARRAY_FINAL)/6_final.$$view $(ARRAY_DIR)/; done

# pin access of the built LEFs through OpenROAD's detailed router
pin-access: lef | $(VENV_READY)
	$(PYTHON) -m plexbit.pin_access --lef $(CELLS:%=build/lef/%.lef) --site-lef build/lef/px_site.lef \
		--out build/pin_access

# PNG of every cell and of the routed block under build/pictures
pictures: gds array | $(VENV_READY)
	$(PYTHON) -m plexbit.pictures $(GDS) $(ARRAY_DIR)/6_final.gds --out build/pictures

unit: | $(VENV_READY)
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/plexbit.toml
	$(SIGNOFF) run signoff/study.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all unit pin-access signoff pending

clean:
	rm -rf build

# result tables of the study, from the last signoff run of signoff/study.toml
study-results: | $(VENV_READY)
	$(PYTHON) -m plexbit.study_table build/signoff/study doc/study_results.rst
