PYTHON ?= python3
SIGNOFF ?= signoff
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup lane blocks check test signoff pending logic-bench flow layout layout-png

# SETUP
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/ready

# LAYOUT
# The drawn DLL lines; GDS in build/layout, never committed.
KLAYOUT ?= klayout
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r
layout:
	@mkdir -p build/layout
	$(KLAYOUT_RUN) layout/dll_lines.py -rd out=build/layout

# Layout pictures for the docs (doc/img), from the GDS
layout-png: layout
	$(KLAYOUT_RUN) layout/render.py -rd gds=build/layout/dll_master_line.gds -rd png=doc/img/dll_master_line.png -rd width=900
	$(KLAYOUT_RUN) layout/render.py -rd gds=build/layout/dll_slave_line.gds -rd png=doc/img/dll_slave_line.png -rd width=400

# LANE
lane: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/solidstrobe.toml lane --corner tt

blocks: setup layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/solidstrobe.toml blocks --corner tt

# DOCS
# Tables and plots of doc/, from the lane and blocks runs that `signoff sim ... --corner C --out build/lane_C`
# and `... blocks --corner C --out build/blocks_C` leave
.PHONY: budget plots
budget: setup
	$(VENV)/bin/python scripts/budget_tables.py

plots: setup
	$(VENV)/bin/python scripts/plot_eyes.py build/lane_tt/spec/lane/tt
	$(VENV)/bin/python scripts/plot_margin_scan.py build/lane_tt/spec/lane/tt
	$(VENV)/bin/python scripts/plot_training.py build/lane_tt/spec/lane/tt

# CROSSED CORNERS
# Outside CI: its configuration sits in benches/crossed, so the signoff target never reads it.
.PHONY: crossed
crossed: setup layout
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/test_crossed_derived.py
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH SIGNOFF=$(SIGNOFF) $(VENV)/bin/python scripts/crossed.py

# CHECKS
test: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

check: setup
	@$(MAKE) --no-print-directory pending
	@status=0; $(MAKE) --no-print-directory synth || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test || status=1; exit $$status

# LOGIC SYNTHESIS
YOSYS ?= yosys
TOP ?= phy_logic

.PHONY: synth
synth:
	@mkdir -p build/synth
	@TOP=$(TOP) $(YOSYS) -q -l build/synth/$(TOP).log -c scripts/synth_logic.tcl \
	  || { grep -E "^(ERROR|Error|error)|: error:" build/synth/$(TOP).log | head -20; exit 1; }

# LOGIC BENCH
# Figures on stdout, one line per case on stderr, logs under build/logic.
logic-bench:
	@$(PYTHON) -m solidstrobe.logic bench build/logic

# LOGIC FLOW
# OpenROAD-flow-scripts in $(FLOW_HOME); figures on stdout, the run under build/flow
flow:
	@flow/flow.sh
