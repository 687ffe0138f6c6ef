VENV = $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
BUILD ?= build
KIT = $(PDK_ROOT)/sky130A
KIT_FILES = $(KIT)/libs.tech/klayout/drc/sky130A_mr.drc $(KIT)/libs.tech/magic/sky130A.tech $(KIT)/libs.tech/combined/sky130.lib.spice
TOOLS = signoff ngspice magic netgen klayout

# The generator is taken from this tree, so that a fault planted in a copy of it reaches that copy's build
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

# The environment comes first on PATH because the sign-off runs the balance bench as a bare python3
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all views kit tools test rings pins signoff schematic-rows pending check update-views gmid tables sizing score clean

all: views

# PYTHON ENVIRONMENT
ENVIRONMENT = $(VENV)/installed

$(ENVIRONMENT): pyproject.toml
	test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# KIT AND TOOLS
kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; it must name the folder that holds sky130A" >&2; exit 1; }
	@for file in $(KIT_FILES); do test -f $$file || { echo "make: kit file $$file is missing" >&2; exit 1; }; done

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "make: tool $$tool is not on PATH" >&2; exit 1; }; done

# VIEWS
views: kit $(ENVIRONMENT)
	rm -rf $(BUILD)/gds $(BUILD)/spice $(BUILD)/lef $(BUILD)/decl
	$(PYTHON) -m tidegen.cli build --out $(BUILD) > /dev/null

update-views: views
	mkdir -p views/lef views/spice
	cp $(BUILD)/lef/*.lef views/lef/
	cp $(BUILD)/spice/*.spice views/spice/

# GM/ID TABLES
# JOBS=N sets the number of ngspice runs at a time (one per core by default, at most 8)
gmid: kit $(ENVIRONMENT)
	$(PYTHON) -m tidegen.design.gmid --out views/gmid --runs $(BUILD)/gmid $(if $(JOBS),--jobs $(JOBS))

# The tables rebuilt apart from the committed ones, for the sign-off to hold them equal
tables: kit $(ENVIRONMENT)
	$(PYTHON) -m tidegen.design.gmid --out $(BUILD)/gmid_tables --runs $(BUILD)/gmid $(if $(JOBS),--jobs $(JOBS)) > /dev/null

sizing: kit $(ENVIRONMENT)
	$(PYTHON) -m tidegen.design.sizing --out doc/sizing_report.rst --kept views/sizing.toml

# CHECKS
test: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q

rings: $(ENVIRONMENT)
	$(PYTHON) -m tidegen.checks.rings $(BUILD)/gds/*.gds

pins: $(ENVIRONMENT)
	$(PYTHON) -m tidegen.checks.pins $(BUILD)/gds/*.gds

# Every configuration runs whole, and the target fails when any does
CONFIGS = signoff/primitives.toml signoff/ota.toml signoff/trim_dac.toml signoff/biquad.toml
signoff: tools views tables
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The biquad's schematic held to the trim and supply rows at their corners, which signoff judges on the extracted
# netlist alone once the layout is named
schematic-rows: tools views
	$(PYTHON) -m tidegen.measure.schematic_rows --out $(BUILD)/schematic_rows

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: kit tools test views rings pins signoff schematic-rows pending

# A fixed-seed random draw of primitives, scored at review and kept out of CI
# The table is printed after a failed sign-off too, and the target fails when either fails
SEED ?= 1
COUNT ?= 30
SCORE = $(PYTHON) -m tidegen.score --seed $(SEED) --count $(COUNT) --out $(BUILD)/score
score: kit tools $(ENVIRONMENT)
	rm -rf $(BUILD)/score
	$(SCORE)
	status=0; signoff run $(BUILD)/score/score.toml --only drc,lvs,pex,lef || status=1; \
	$(SCORE) --judge --report build/signoff/score/report.json || status=1; exit $$status

clean:
	rm -rf $(BUILD)
