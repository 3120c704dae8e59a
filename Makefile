# Plexbit: build the library from source, test it and run sign-off

PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := px_wld_2
SOURCES := $(wildcard plexbit/*.py) rules/sg13g2.toml

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/px_site.lef

.PHONY: all gds lef views test unit signoff pending clean
.DELETE_ON_ERROR:

all: gds lef

gds: $(GDS)
lef: $(LEF)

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

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all unit signoff pending

clean:
	rm -rf build
