# Plexbit: build the library from source, test it and run sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := px_wld_2
STUDY := tgff_latch passff_latch piff_latch aeff_latch lvff_latch nedff_latch
SOURCES := $(wildcard plexbit/*.py) rules/sg13g2.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/px_site.lef
STUDY_GDS := $(STUDY:%=build/study/gds/%.gds)
STUDY_LEF := $(STUDY:%=build/study/lef/%.lef)

.PHONY: all gds lef study study-results views test unit signoff pending clean
.DELETE_ON_ERROR:

all: gds lef study

gds: $(GDS)
lef: $(LEF)

# candidate latches of the storage study, drawn but not part of the library
study: $(STUDY_GDS) $(STUDY_LEF) build/lef/px_site.lef

$(STUDY_GDS): build/study/gds/%.gds: study/%.spice study/%.py $(SOURCES)
	$(PYTHON) -m plexbit draw $* --cells-dir study --out build/study/gds

$(STUDY_LEF): build/study/lef/%.lef: build/study/gds/%.gds study/%.py
	$(PYTHON) -m plexbit lef $* --cells-dir study --gds build/study/gds --out build/study/lef

build/gds/%.gds: cells/%.spice cells/%.py $(SOURCES)
	$(PYTHON) -m plexbit draw $*

build/lef/%.lef: build/gds/%.gds cells/%.py
	$(PYTHON) -m plexbit lef $*

build/lef/px_site.lef: $(SOURCES)
	$(PYTHON) -m plexbit site-lef

# committed views, renewed from the build
views: lef
	cp $(LEF) lef/

unit:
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
study-results:
	$(PYTHON) -m plexbit.study_table build/signoff/study doc/study_results.rst
