# ---------------------------------------------------------------
# Makefile : UmpireCells views, checks and sign-off
# ---------------------------------------------------------------

BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CELLS   := ump_c2_1
CONFIG  := signoff/umpirecells.toml

BUILD   := build
GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
CDL     := $(CELLS:%=$(BUILD)/cdl/%.cdl)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef)

PACKAGE := $(wildcard umpirecells/*.py)

.PHONY: all venv gds cdl lef views test unit signoff pending clean
.DELETE_ON_ERROR:

all: gds cdl lef

# ---------------------------------------------------------------
# Python venvs (the plain netlist path stands in without Hdl21)
# ---------------------------------------------------------------

$(PYTHON): requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(PYTHON)
	PYTHON=$(BASE_PYTHON) bash tools/venv-hdl21.sh

# ---------------------------------------------------------------
# views
# ---------------------------------------------------------------

gds: $(GDS)
cdl: $(CDL)
lef: $(LEF)

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.stick $(PACKAGE) | $(PYTHON)
	$(PYTHON) -m umpirecells.compile $< $@

$(BUILD)/cdl/%.cdl: cells/%/circuit.py cells/%/schematic.py $(PACKAGE) | venv
	$(PYTHON) -m umpirecells.netlist $* --out $@ --path auto

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%/circuit.py $(PACKAGE) | $(PYTHON)
	$(PYTHON) -m umpirecells.lef $* --gds $< --out $@

# copy rebuilt views over the committed ones
views: all
	cp $(CDL) cdl/
	cp $(LEF) lef/

# ---------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------

test:
	@bash tools/timed.sh views $(MAKE) --no-print-directory all
	@bash tools/timed.sh "unit tests" $(MAKE) --no-print-directory unit
	@bash tools/timed.sh signoff $(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

unit: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "  none"

clean:
	rm -rf $(BUILD)/gds $(BUILD)/cdl $(BUILD)/lef $(BUILD)/lef-work $(BUILD)/report $(BUILD)/signoff
