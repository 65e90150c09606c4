PYTHON ?= python3
SIGNOFF ?= signoff
VENV := .venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup lane blocks check test signoff pending logic-bench flow

# SETUP
$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/ready

# LANE
lane: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/solidstrobe.toml lane --corner tt

blocks: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) sim signoff/solidstrobe.toml blocks --corner tt

# CHECKS
test: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup
	@status=0; for config in $(CONFIGS); do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

check: setup
	@$(MAKE) --no-print-directory pending
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory test || status=1; exit $$status

# NOT BUILT YET
logic-bench:
	@echo "logic bench: the SystemVerilog logic and its Icarus bench are not built yet" >&2; exit 1

flow:
	@echo "flow: the logic's OpenROAD flow script is not built yet" >&2; exit 1
