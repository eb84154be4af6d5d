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
# blocks not laid out yet, whose build writes the netlist and record only
SCHEMATIC_CELLS := $(basename $(notdir $(shell grep -l '^layout = false' $(DESIGNS))))
LAYOUT_CELLS := $(filter-out $(SCHEMATIC_CELLS),$(CELLS))
LAYOUT_DESIGNS := $(LAYOUT_CELLS:%=designs/%.toml)
# what tools/build_cell.py imports, so that a model or extraction edit rebuilds no layout
LAYOUT_SOURCES := $(wildcard rfcells/kit/*.py rfcells/cells/*.py) $(addprefix rfcells/,__init__.py description.py \
	lef.py netlist.py parameters.py record.py routing.py tiler.py) tools/build_cell.py
# cells that hold a spiral, which signoff takes from the project's own extraction
SPIRAL_CELLS := $(basename $(notdir $(shell grep -l '^primitive = "spiral"' $(LAYOUT_DESIGNS))))
CONFIGURATIONS := signoff/primitives.toml signoff/lna.toml signoff/lna_first_stage.toml
MODEL_SOURCES := rfcells/spiral_model.py $(wildcard rfcells/spiral/*.py rfcells/kit/*.py) signoff/primitives.limits.toml
ITF := $(PDK_ROOT)/$(KIT)/libs.tech/parasitics/itf/sg13g2_typ.itf

.PHONY: all build layouts schematics views signoff lna test layout-check rules-check report-test check clean

all: build signoff

build: layouts schematics $(SPIRAL_CELLS:%=build/extracted/%.spice)

# layouts, netlists, records and LEF without the extraction, all that the layout check reads
layouts: $(LAYOUT_CELLS:%=build/gds/%.gds)

schematics: $(SCHEMATIC_CELLS:%=build/netlist/%.spice)

# committed LEF views, which signoff holds equal to the built ones
views: $(LAYOUT_CELLS:%=build/lef/%.lef)
	mkdir -p views
	cp $^ views/

# The kit's PCell library writes its preprocessed modules to TMPDIR under fixed names, so each build gets its own.
build/gds/%.gds build/netlist/%.spice build/records/%.json build/lef/%.lef &: designs/%.toml $(LAYOUT_SOURCES)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -zz -r tools/build_cell.py -rd description=$< -rd build=build; \
	status=$$?; rm -rf "$$tmp"; exit $$status

$(SCHEMATIC_CELLS:%=build/netlist/%.spice): build/netlist/%.spice: designs/%.toml $(LAYOUT_SOURCES)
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

# the LNA's schematic and its signoff, the block's own rows only
lna: schematics $(VENV)/installed
	$(SIGNOFF) run signoff/lna.toml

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
	$(PYTHON) -m rfcells.checks.layout --build build $(LAYOUT_DESIGNS)

rules-check: layouts $(VENV)/installed
	$(PYTHON) -m rfcells.checks.rules --kit $(KIT) $(LAYOUT_CELLS:%=build/gds/%.gds)

check: test layout-check rules-check signoff report-test

clean:
	rm -rf build
