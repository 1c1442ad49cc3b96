CORNER ?= tt_1v80_27
CONFIG := signoff/elastic_ohm.toml
BENCHES := function trim drift noise thd ac zvg loop step supply op recovery idle
BLOCKS := eo_stage1 eo_stage2 eo_stage3 eo_output eo_bias eo_rin
VENV := build/venv
PYTHON := $(VENV)/bin/python

# The command benches call python3, so the environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim blocks check test signoff pending crossings pex layout model datasheet sweep

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	@python3 -m venv $(VENV) || { echo "make: python3 -m venv failed; install python3-venv" >&2; exit 1; }
	@$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# DESIGN RUNS
sim: $(VENV)/ready
	@missed=""; \
	for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --schematic --samples 0 || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "make sim: a row missed or a run failed in:$$missed" >&2; exit 1; fi

blocks:
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do \
	  echo "== $$block"; \
	  ngspice -b bench/blocks/$${block}_tb.sp > build/blocks/$$block.log 2>&1 || { tail -20 build/blocks/$$block.log; exit 1; }; \
	  grep -E '^[a-z0-9_]+ = ' build/blocks/$$block.log; \
	done

# CHECKS
check: test signoff pending

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/ready
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# PARTS NOT BUILT YET
pex layout:
	@echo "make $@: the core (eo_core) is not drawn yet, so there is no layout to extract; see signoff/pending" >&2
	@exit 1

# CORNER CROSSINGS
# Not part of make check. It takes about ten minutes and rewrites doc/crossings.rst.
crossings: $(VENV)/ready
	$(PYTHON) tools/crossings.py "make crossings at commit $$(git rev-parse --short HEAD)"

model datasheet sweep:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
