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
	array array-area array-utilisation gatelevel pin-access pictures bench-characterise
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

# register files through ORFS: the px block and the same array of kit cells, each at the utilisation
# and placement of the committed search (flow/NAME.mk, written by make array-utilisation). WORDS
# takes the px block to another word count at the 8x8 block's utilisation. Each flow runs in a make
# of its own, so that none of this file's settings reach it.
WORDS ?= 8
BLOCKS := px_rf$(WORDS)x8 $(if $(filter 8,$(WORDS)),kit_rf8x8)
include flow/px_rf8x8.mk flow/kit_rf8x8.mk
px_rf$(WORDS)x8_KIND ?= px
px_rf$(WORDS)x8_WORDS ?= $(WORDS)
px_rf$(WORDS)x8_BITS ?= 8
px_rf$(WORDS)x8_PLACEMENT ?= script
px_rf$(WORDS)x8_UTILISATION ?= $(px_rf8x8_UTILISATION)

# two threads everywhere, as in CI, so that the committed utilisation routes the same on every machine
ARRAY_CORES := 2
ROUTED := $(BLOCKS:%=build/array/%/6_final.odb)

array: $(ROUTED)

# the generated netlist and floorplan stay beside the routed block
.PRECIOUS: build/array/%/floorplan.mk

build/array/%/floorplan.mk: plexbit/array.py plexbit/block.py flow/px_rf8x8.mk flow/kit_rf8x8.mk \
		$(CELLS:%=lef/%.lef) | $(VENV_READY)
	$(PYTHON) -m plexbit array $($*_WORDS) $($*_BITS) --kind $($*_KIND) --placement $($*_PLACEMENT) \
		--utilisation $($*_UTILISATION) --out build/array/$*

build/array/%/6_final.odb: build/array/%/floorplan.mk $(GDS) lef/px_site.lef lib/plexbit_tt_1p20V_25C.lib \
		$(wildcard flow/*.tcl) flow/config.mk
	rm -rf build/array/$*/flow build/array/$*/6_final.*
	mkdir -p build/array/$*/flow
	cd build/array/$*/flow && env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath flow/config.mk) ARRAY=$* ARRAY_DIR=$(abspath build/array/$*) \
		NUM_CORES=$(ARRAY_CORES) > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
	for view in odb gds v spef sdc; do cp build/array/$*/flow/results/ihp-sg13g2/$*/base/6_final.$$view build/array/$*/; done

# gate-level write-then-read of every routed block in Icarus, on its generated and its routed netlist
gatelevel: $(ROUTED) | $(VENV_READY)
	$(foreach block,$(BLOCKS),\
		$(PYTHON) -m plexbit.gatelevel build/array/$(block)/$(block).v --words $($(block)_WORDS) \
			--bits $($(block)_BITS) --out build/array/$(block)/gatelevel/generated && \
		$(PYTHON) -m plexbit.gatelevel build/array/$(block)/6_final.v --top $(block) --words $($(block)_WORDS) \
			--bits $($(block)_BITS) --out build/array/$(block)/gatelevel/routed && ) true

# routed area per bit against the kit-only arrays, the array_area bench run on its own (signoff voids
# a command that does not read the cell's netlist; signoff/pending)
array-area: $(ROUTED) | $(VENV_READY)
	$(PYTHON) benches/array_area.py

# densest clean utilisation of every block and placement, in steps of 5% then by bisection to 1%;
# rewrites flow/utilisation.csv and flow/NAME.mk, to be committed when the cells change
array-utilisation: $(GDS) lef/px_site.lef lib/plexbit_tt_1p20V_25C.lib | $(VENV_READY)
	$(PYTHON) -m plexbit.utilisation

# pin access of the built LEFs through OpenROAD's detailed router
pin-access: lef | $(VENV_READY)
	$(PYTHON) -m plexbit.pin_access --lef $(CELLS:%=build/lef/%.lef) --site-lef build/lef/px_site.lef \
		--out build/pin_access

# PNG of every cell and of the routed block under build/pictures
pictures: gds array | $(VENV_READY)
	$(PYTHON) -m plexbit.pictures $(GDS) $(BLOCKS:%=build/array/%/6_final.gds) --out build/pictures

unit: | $(VENV_READY)
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/plexbit.toml
	$(SIGNOFF) run signoff/study.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all unit gatelevel array-area pin-access signoff pending

clean:
	rm -rf build

# result tables of the study, from the last signoff run of signoff/study.toml
study-results: | $(VENV_READY)
	$(PYTHON) -m plexbit.study_table build/signoff/study doc/study_results.rst
