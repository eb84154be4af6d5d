# Build every cell from its description, test, check the layouts and sign off

KIT := ihp-sg13g2
KLAYOUT ?= klayout
SIGNOFF ?= signoff
VENV := .venv
PYTHON := $(VENV)/bin/python

export PDK := $(KIT)
export KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout

DESIGNS := $(wildcard designs/*.toml)
CELLS := $(basename $(notdir $(DESIGNS)))
# what tools/build_cell.py imports, so that a model or extraction edit rebuilds no layout
LAYOUT_SOURCES := $(wildcard rfcells/kit/*.py rfcells/cells/*.py) $(addprefix rfcells/,__init__.py description.py \
	lef.py netlist.py parameters.py record.py routing.py tiler.py) tools/build_cell.py
# cells that hold a spiral, which signoff takes from the project's own extraction
SPIRAL_CELLS := $(basename $(notdir $(shell grep -l '^primitive = "spiral"' $(DESIGNS))))
CONFIGURATIONS := signoff/primitives.toml
MODEL_SOURCES := rfcells/spiral_model.py $(wildcard rfcells/spiral/*.py rfcells/kit/*.py) signoff/primitives.limits.toml
ITF := $(PDK_ROOT)/$(KIT)/libs.tech/parasitics/itf/sg13g2_typ.itf

.PHONY: all build layouts views signoff test layout-check rules-check report-test check clean

all: build signoff

build: layouts $(SPIRAL_CELLS:%=build/extracted/%.spice)

# layouts, netlists, records and LEF without the extraction, all that the layout check reads
layouts: $(CELLS:%=build/gds/%.gds)

# committed LEF views, which signoff holds equal to the built ones
views: $(CELLS:%=build/lef/%.lef)
	mkdir -p views
	cp $^ views/

# The kit's PCell library writes its preprocessed modules to TMPDIR under fixed names, so each build gets its own.
build/gds/%.gds build/netlist/%.spice build/records/%.json build/lef/%.lef &: designs/%.toml $(LAYOUT_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r tools/build_cell.py -rd description=$< -rd build=build; \
	status=$$?; rm -rf "$$tmp"; exit $$status

# The spiral model is plain Python on the kit's ITF file, so neither klayout nor the layout build runs it.
models/inductor2.lib: $(MODEL_SOURCES) $(ITF) | $(VENV)/installed
	$(PYTHON) -m rfcells.spiral_model --write $@

build/extracted/%.spice build/extracted/%.coupling.toml &: build/gds/%.gds designs/%.toml models/inductor2.lib $(wildcard rfcells/*.py rfcells/kit/*.py rfcells/spiral/*.py) $(VENV)/installed
	$(PYTHON) -m rfcells.pex --build build designs/$*.toml

signoff: build
	@for config in $(CONFIGURATIONS); do $(SIGNOFF) run $$config || exit 1; done

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --progress-bar off -e .
	touch $@

test: build $(VENV)/installed
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff

# tests that read what the last signoff run wrote
report-test: signoff
	$(PYTHON) -m pytest -q tests/after_signoff

layout-check: layouts $(VENV)/installed
	$(PYTHON) -m rfcells.checks.layout --build build $(DESIGNS)

rules-check: layouts $(VENV)/installed
	$(PYTHON) -m rfcells.checks.rules --kit $(KIT) $(CELLS:%=build/gds/%.gds)

check: test layout-check rules-check signoff report-test

clean:
	rm -rf build
