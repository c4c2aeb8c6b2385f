# ---------------------------------------------------------------
# Makefile : UmpireCells views, checks and sign-off
# ---------------------------------------------------------------

BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CELLS   := ump_c2_1 ump_hsc_1 ump_mutex_1
# cells with Liberty, Verilog and a datasheet so far
CHARACTERISED := ump_c2_1 ump_hsc_1 ump_mutex_1
CONFIG  := signoff/umpirecells.toml

BUILD   := build
GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
CDL     := $(CELLS:%=$(BUILD)/cdl/%.cdl)
LEF     := $(CELLS:%=$(BUILD)/lef/%.lef)

CORNERS   := tt_025C_1v80 ss_100C_1v60
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
RESULTS   := $(foreach corner,$(CORNERS),$(CHARACTERISED:%=$(BUILD)/char/%/$(corner)/result.json))
LIBS      := $(foreach corner,$(CORNERS),$(BUILD)/lib/$(corner)/umpirecells__$(corner).lib)

DRAWING := umpirecells/rules.py umpirecells/stick.py umpirecells/compile.py

.PHONY: all venv gds cdl lef lib views publish test unit signoff faults pending clean
.DELETE_ON_ERROR:

all: gds cdl lef lib verilog datasheet block

# ---------------------------------------------------------------
# Python venvs (the plain netlist path stands in without Hdl21)
# ---------------------------------------------------------------

$(PYTHON): requirements.txt
	@echo "venv: $(VENV) from $(notdir $(BASE_PYTHON))"
	@$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

venv: $(PYTHON)
	@PYTHON=$(BASE_PYTHON) bash tools/venv-hdl21.sh

# ---------------------------------------------------------------
# views
# ---------------------------------------------------------------

gds: $(GDS)
cdl: $(CDL)
lef: $(LEF)

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.stick $(DRAWING) | $(PYTHON)
	$(PYTHON) -m umpirecells.compile $< $@

$(BUILD)/cdl/%.cdl: cells/%/circuit.py cells/%/schematic.py umpirecells/netlist.py | venv
	$(PYTHON) -m umpirecells.netlist $* --out $@ --path auto

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/%/circuit.py umpirecells/lef.py | $(PYTHON)
	$(PYTHON) -m umpirecells.lef $* --gds $< --out $@

# ---------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------

lib: $(LIBS)

$(EXTRACTED) &: $(GDS) $(CDL)
	signoff extract $(CONFIG) $(CELLS)

# Both corners of a cell run side by side, one ngspice thread each.
$(patsubst %,$(BUILD)/char/\%/%/result.json,$(CORNERS)): $(BUILD)/extracted/%.spice cells/%/function.py \
		umpirecells/characterise.py | $(PYTHON)
	@pids=""; \
	for corner in $(CORNERS); do \
		echo "$(PYTHON) -m umpirecells.characterise $* --corner $$corner"; \
		$(PYTHON) -m umpirecells.characterise $* --corner $$corner --netlist $< \
			--out $(BUILD)/char/$*/$$corner/result.json & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

$(LIBS): $(RESULTS) $(GDS) umpirecells/liberty.py | $(PYTHON)
	$(PYTHON) -m umpirecells.liberty --corner $(notdir $(@D)) --out $@ \
		$(CHARACTERISED:%=$(BUILD)/char/%/$(notdir $(@D))/result.json)

# ---------------------------------------------------------------
# routed block
# ---------------------------------------------------------------

FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
BLOCK     := $(BUILD)/block
RESULTS_DIR := $(BLOCK)/flow/results/sky130hd/ident_block/base
BLOCK_SOURCES := $(wildcard block/rtl/*.v) block/ident_block.sdc block/floorplan.tcl block/config.mk

.PHONY: block

block: $(BLOCK)/6_final.odb

# The flow reads the committed LEF and Liberty, which sign-off holds
# equal to the rebuilt ones, and the GDS as now drawn.
$(BLOCK)/6_final.odb: $(BLOCK_SOURCES) $(GDS) $(CELLS:%=lef/%.lef) lib/umpirecells__tt_025C_1v80.lib \
		| $(PYTHON)
	rm -rf $(BLOCK)/flow
	mkdir -p $(BLOCK)/flow
	cd $(BLOCK)/flow && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_DIR=$(CURDIR)/block ROOT_DIR=$(CURDIR) \
		WORK_HOME=$(CURDIR)/$(BLOCK)/flow NUM_CORES=$(NUM_CORES) > flow.log 2>&1 \
		|| { tail -n 40 flow.log; exit 1; }
	cp $(RESULTS_DIR)/6_final.gds $(RESULTS_DIR)/6_final.v $(RESULTS_DIR)/6_final.def $(RESULTS_DIR)/6_final.sdc $(BLOCK)/
	cp $(RESULTS_DIR)/6_final.odb $@
	$(PYTHON) tools/block-figures.py $(BLOCK)/flow/logs/sky130hd/ident_block/base

# copy rebuilt views over the committed ones
views: all
	cp $(CDL) cdl/
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# datasheets into doc/cells, each naming this run, summary in doc/runs
# The pages are made anew, so that the run they name is the one summarised.
publish:
	rm -rf $(BUILD)/doc $(COMPARE)
	bash tools/run-summary.sh datasheet $(FIGURES)
	mkdir -p doc/cells
	cp $(DATASHEETS) $(PICTURES) doc/cells/

# ---------------------------------------------------------------
# tests and sign-off
# ---------------------------------------------------------------

test:
	@bash tools/timed.sh views $(MAKE) --no-print-directory gds cdl lef lib verilog datasheet
	@bash tools/timed.sh block $(MAKE) --no-print-directory block
	@bash tools/timed.sh "unit tests" $(MAKE) --no-print-directory unit
	@bash tools/timed.sh signoff $(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

unit: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the planted faults alone, for their stage time
faults: all
	signoff run $(CONFIG) --only faults


pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "  none"

clean:
	rm -rf $(BUILD)/gds $(BUILD)/cdl $(BUILD)/lef $(BUILD)/lef-work $(BUILD)/report $(BUILD)/signoff \
		$(BUILD)/extracted $(BUILD)/char $(BUILD)/lib $(BUILD)/verilog $(BUILD)/doc $(BUILD)/block

# ---------------------------------------------------------------
# Verilog models
# ---------------------------------------------------------------

TYPICAL := $(BUILD)/lib/tt_025C_1v80/umpirecells__tt_025C_1v80.lib
VERILOG := $(CHARACTERISED:%=$(BUILD)/verilog/%.v)

.PHONY: verilog

verilog: $(VERILOG)

$(BUILD)/verilog/%.v: $(TYPICAL) umpirecells/verilog.py umpirecells/libread.py | $(PYTHON)
	$(PYTHON) -m umpirecells.verilog $* --lib $(TYPICAL) --out $@

# ---------------------------------------------------------------
# datasheets
# ---------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT   ?= /opt/pdk
RUN        ?= datasheet@$(shell git rev-parse --short=7 HEAD 2>/dev/null || echo unknown)
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# kit comparison bench of each characterised cell, and the benches
# whose figures its page prints beside it
KIT_BENCH.ump_c2_1    := kit_compare
KIT_BENCH.ump_hsc_1   := hsc_kit_compare
KIT_BENCH.ump_mutex_1 := mutex_kit_compare
PAGE_BENCHES.ump_mutex_1 := mutex mutex_filter
VALUES      = $(foreach bench,$(KIT_BENCH.$1) $(PAGE_BENCHES.$1),$(BUILD)/signoff/umpirecells.sim.$(bench)/spec/values.csv)
COMPARE    := $(foreach cell,$(CHARACTERISED),$(call VALUES,$(cell)))
DATASHEETS := $(CHARACTERISED:%=$(BUILD)/doc/cells/%.md)
FIGURES    := $(CHARACTERISED:%=$(BUILD)/doc/cells/%.figures)
PICTURES   := $(CHARACTERISED:%=$(BUILD)/doc/cells/%.png)

.PHONY: datasheet

datasheet: $(DATASHEETS) $(FIGURES) $(PICTURES)

# each cell against its kit build, the cell extracted, and the
# command benches of a page
$(BUILD)/signoff/umpirecells.sim.%/spec/values.csv: $(LIBS) benches/%.sp $(CONFIG)
	signoff sim $(CONFIG) $*

$(BUILD)/signoff/umpirecells.sim.%/spec/values.csv: $(LIBS) benches/%.py $(CONFIG)
	signoff sim $(CONFIG) $*

$(BUILD)/doc/cells/%.png: $(BUILD)/gds/%.gds umpirecells/render.py
	@echo "render: $*"
	@PYTHONPATH=. $(KLAYOUT_PYTHON) -m umpirecells.render $< $@

# one run writes the page and the list of figures it prints
$(BUILD)/doc/cells/%.md $(BUILD)/doc/cells/%.figures: $(LIBS) $$(call VALUES,$$*) benches/$$(KIT_BENCH.$$*).sp \
		$(KIT_LIB) $(BUILD)/lef/%.lef cdl/%.cdl cells/%/description.md cells/%/function.py cells/%/circuit.py \
		cells/%/page.py umpirecells/datasheet.py umpirecells/libread.py umpirecells/protocol.py | $(PYTHON)
	@echo "datasheet: $* ($(RUN))"
	@$(PYTHON) -m umpirecells.datasheet $* --run $(RUN) --libs $(LIBS) --compare $(call VALUES,$*) \
		--lef $(BUILD)/lef/$*.lef --cdl cdl/$*.cdl --bench benches/$(KIT_BENCH.$*).sp --kit-lib $(KIT_LIB) \
		--picture $*.png --out $(BUILD)/doc/cells/$*.md --figures $(BUILD)/doc/cells/$*.figures

# ---------------------------------------------------------------
# gate-level simulation of the routed block
# ---------------------------------------------------------------

.PHONY: gatesim

# build/block/6_final.v in Icarus with the kit models, against lfsr.py and the RTL
gatesim: block | $(PYTHON)
	$(PYTHON) -m pytest -q tests/test_block_gatesim.py
