# ---------------------------------------------------------------
# Makefile : UmpireCells views, checks and sign-off
# ---------------------------------------------------------------

PYTHON  ?= python3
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
# Hdl21 venv (the plain path stands in if it cannot be built)
# ---------------------------------------------------------------

venv:
	bash tools/venv-hdl21.sh

# ---------------------------------------------------------------
# views
# ---------------------------------------------------------------

gds: $(GDS)
cdl: $(CDL)
lef: $(LEF)

$(BUILD)/gds/%.gds: cells/%/%.stick $(PACKAGE)
	$(PYTHON) -m umpirecells.compile $< $@

$(BUILD)/cdl/%.cdl: cells/%/circuit.py cells/%/schematic.py $(PACKAGE) | venv
	$(PYTHON) -m umpirecells.netlist $* --out $@ --path auto

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%/circuit.py $(PACKAGE)
	$(PYTHON) -m umpirecells.lef $* --gds $< --out $@

# copy rebuilt views over the committed ones
views: all
	cp $(CDL) cdl/
	cp $(LEF) lef/

# ---------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------

test: all unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "  none"

clean:
	rm -rf $(BUILD)/gds $(BUILD)/cdl $(BUILD)/lef $(BUILD)/lef-work $(BUILD)/report $(BUILD)/signoff
