CORNER ?= tt_1v80_27
CONFIG := signoff/elastic_ohm.toml
BENCHES := function trim drift noise thd ac zvg loop step supply op recovery idle
BLOCKS := eo_stage1 eo_stage2 eo_stage3 eo_output eo_bias eo_rin
VENV := build/venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
LAYOUT := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The command benches call python3, so the environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim pex blocks check test signoff pending crossings results layout layout-png model datasheet sweep

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt
	@python3 -m venv $(VENV) || { echo "make: python3 -m venv failed; install python3-venv" >&2; exit 1; }
	@$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# DESIGN RUNS
# sim runs the schematic of every block, pex the extracted core with the
# other blocks on their schematics.
define run_benches
@missed=""; \
for bench in $(BENCHES); do \
  echo "== $$bench at $(CORNER)"; \
  signoff sim $(CONFIG) $$bench --corner $(CORNER) $(1) --samples 0 || missed="$$missed $$bench"; \
done; \
if [ -n "$$missed" ]; then echo "make $@: a row missed or a run failed in:$$missed" >&2; exit 1; fi
endef

sim: $(VENV)/ready
	$(call run_benches,--schematic)

pex: $(VENV)/ready layout
	$(call run_benches,)

# LAYOUT
# Magic draws the core from layout/eo_core.tcl into build/layout.
layout: $(LAYOUT)/eo_core.mag

# Magic reads a cell from disk when it loads it, so every build starts in an
# empty folder.
$(LAYOUT)/eo_core.mag: layout/eo_core.tcl
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	@cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/eo_core.tcl < /dev/null > magic.log 2>&1; \
	grep -q "^layout: done" magic.log || { tail -20 magic.log; rm -f eo_core.mag; echo "make layout: Magic stopped; see $(LAYOUT)/magic.log" >&2; exit 1; }

layout-png: layout
	klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT)/eo_core.gds -rd png=doc/eo_core_layout.png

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

signoff: $(VENV)/ready layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# RESULTS TABLE
# Not part of make check. It runs every row once more with eo_core on its
# schematic (about two minutes), then writes the README table from that run
# and the last signoff run of signoff/elastic_ohm.toml on the extracted core.
results: $(VENV)/ready layout
	$(PYTHON) tools/schematic_config.py
	@signoff run build/schematic/elastic_ohm_schematic.toml || \
	  echo "make results: rows fail or stay open on the schematic (its pending list is not read); the table shows them"
	$(PYTHON) tools/results_table.py "signoff run at commit $$(git rev-parse --short HEAD)" \
	  build/signoff/elastic_ohm_schematic/spec/values.csv build/signoff/elastic_ohm/spec/values.csv

# CORNER CROSSINGS
# Not part of make check. It takes about a minute on 8 cores and rewrites doc/crossings.rst.
crossings: $(VENV)/ready
	$(PYTHON) tools/crossings.py "make crossings at commit $$(git rev-parse --short HEAD)"

model datasheet sweep:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
