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

.PHONY: all gds lef lib verilog study study-results views test unit signoff pending clean venv
.DELETE_ON_ERROR:

all: gds lef study lib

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

$(LIB) &: $(EXTRACTED) plexbit/characterise.py | $(VENV_READY)
	$(PYTHON) -m plexbit characterise --out build/lib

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

unit: | $(VENV_READY)
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/plexbit.toml
	$(SIGNOFF) run signoff/study.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all unit signoff pending

clean:
	rm -rf build

# result tables of the study, from the last signoff run of signoff/study.toml
study-results: | $(VENV_READY)
	$(PYTHON) -m plexbit.study_table build/signoff/study doc/study_results.rst
