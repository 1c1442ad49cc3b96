SHELL := /bin/bash
CORNER ?= tt_1v80_27
CONFIG := signoff/elastic_ohm.toml
BENCHES := function trim drift model model_thd noise thd ac zvg loop step supply op recovery idle swing split pd_static pd_wake pd_entry pd_pulse power_on bias_late no_bias wake_swing
JOBS ?= $(shell nproc)
BLOCKS := eo_stage1 eo_stage2 eo_stage3 eo_output eo_bias eo_rin
VENV := build/venv
PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
LAYOUT := build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The command benches call python3, so the environment goes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: sim pex blocks check test signoff drift pending crossings results layout layout-png model datasheet sweep plots

# PYTHON ENVIRONMENT
$(VENV)/ready: requirements.txt pyproject.toml
	@python3 -m venv $(VENV) || { echo "make: python3 -m venv failed; install python3-venv" >&2; exit 1; }
	@$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@$(PYTHON) -m pip install -q --disable-pip-version-check -e .
	@touch $@

# DESIGN RUNS
# sim runs the schematic of every block, pex the extracted core with the
# other blocks on their schematics. One signoff sim call runs every bench at
# the corner, JOBS at a time with one ngspice thread each, and every row with
# its mismatch samples, then prints one line for each row.
define run_benches
@mkdir -p build/sim
signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) $(1) -j $(JOBS) --out build/sim/$(CORNER)$(2) 2>&1 | tee build/sim/$(CORNER)$(2).log; \
status=$${PIPESTATUS[0]}; echo "make $@: $$(grep -c '^row .*, met' build/sim/$(CORNER)$(2).log) rows met at $(CORNER), \
$$(grep '^row ' build/sim/$(CORNER)$(2).log | grep -vc ', met') missed, not measured or reported; runs in build/sim/$(CORNER)$(2)"; exit $$status
endef

sim: $(VENV)/ready
	$(call run_benches,--schematic,_schematic)

pex: $(VENV)/ready layout
	$(call run_benches,,_extracted)

# MODEL
# The model benches' block runs at one corner, on the extracted core, and the
# fitted parameters and agreement figures that they printed.
model: $(VENV)/ready layout
	@mkdir -p build/model
	@signoff sim $(CONFIG) model model_thd --corner $(CORNER) -j 2 --out build/model/$(CORNER) > build/model/$(CORNER).log 2>&1; status=$$?; \
	grep -h ' = ' build/model/$(CORNER)/spec/model/$(CORNER)/command.log build/model/$(CORNER)/spec/model_thd/$(CORNER)/command.log || cat build/model/$(CORNER).log; \
	grep '^row ' build/model/$(CORNER).log; exit $$status

# SWEEP AND DATASHEET
# sweep takes about 22 minutes on 8 cores and rewrites doc/sweep.json;
# datasheet rewrites doc/datasheet.md and doc/plots/ from the last runs.
sweep: $(VENV)/ready layout
	$(PYTHON) tools/sweep.py "make sweep at commit $$(git describe --always --dirty)"

plots: $(VENV)/ready
	$(PYTHON) tools/plots.py

datasheet: plots
	$(PYTHON) tools/datasheet.py

# LAYOUT
# Magic draws the core, the bias block and the input resistor from
# layout/*.tcl into build/layout.
layout: $(LAYOUT)/eo_rin.mag

# Magic reads a cell from disk when it loads it, so every build starts in an
# empty folder, and all blocks are drawn in one rule. The cells of the bias
# block are named b_ and those of the input resistor r_, so that none
# replaces one of the core's.
$(LAYOUT)/eo_rin.mag: layout/eo_core.tcl layout/eo_bias.tcl layout/eo_rin.tcl layout/procs.tcl
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	@cd $(LAYOUT) && for block in eo_core eo_bias eo_rin; do \
	  $(MAGIC) $(CURDIR)/layout/$$block.tcl < /dev/null > $$block.log 2>&1; \
	  grep -q "^layout: done" $$block.log || { tail -20 $$block.log; rm -f eo_core.mag eo_bias.mag eo_rin.mag; \
	    echo "make layout: Magic stopped on $$block; see $(LAYOUT)/$$block.log" >&2; exit 1; }; \
	  ! grep "must be at least" $$block.log || { rm -f eo_core.mag eo_bias.mag eo_rin.mag; \
	    echo "make layout: the kit left out a contact or via of $$block that was drawn under its minimum size" >&2; exit 1; }; \
	done

layout-png: layout
	klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT)/eo_core.gds -rd png=doc/eo_core_layout.png
	klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT)/eo_bias.gds -rd png=doc/eo_bias_layout.png
	klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT)/eo_rin.gds -rd png=doc/eo_rin_layout.png

blocks:
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do \
	  echo "== $$block"; \
	  ngspice -b bench/blocks/$${block}_tb.sp > build/blocks/$$block.log 2>&1 || { tail -20 build/blocks/$$block.log; exit 1; }; \
	  grep -E '^[a-z0-9_]+ = ' build/blocks/$$block.log; \
	done
	@echo "== eo_output with the drawn length of diffusion"; \
	ngspice -b bench/blocks/eo_output_lod_tb.sp > build/blocks/eo_output_lod.log 2>&1 || { tail -20 build/blocks/eo_output_lod.log; exit 1; }; \
	grep -E '^[a-z0-9_]+ = ' build/blocks/eo_output_lod.log

# CHECKS
check: test signoff drift pending

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Each run leaves a label that the datasheet quotes.
signoff: $(VENV)/ready layout
	@mkdir -p build/labels
	@label="signoff run at commit $$(git describe --always --dirty 2>/dev/null || echo unknown)"; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  echo "$$label" > build/labels/$$(basename $$config .toml).txt; \
	done

# Drift of eo_rin as drawn and with the res_xhigh_po compensation held back
# from it, on the kit's ngspice library with both body coefficients and on
# the combined library; writes build/drift/drift.json (about 20 s on 8 cores).
drift: $(VENV)/ready
	@echo "== drift of eo_rin, drawn and compensated"
	@$(PYTHON) bench/drift_kit.py -j $(JOBS) --out build/drift
	@mkdir -p build/labels && echo "make drift at commit $$(git describe --always --dirty 2>/dev/null || echo unknown)" > build/labels/drift.txt

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# RESULTS TABLE
# Not part of make check. It runs every row once more with eo_core on its
# schematic (about two minutes), then writes the README table from that run
# and the last signoff run of signoff/elastic_ohm.toml on the extracted core.
results: $(VENV)/ready layout
	$(PYTHON) tools/schematic_config.py
	@mkdir -p build/labels && echo "signoff run at commit $$(git describe --always --dirty)" > build/labels/elastic_ohm_schematic.txt
	@signoff run build/schematic/elastic_ohm_schematic.toml || \
	  echo "make results: rows fail or stay open on the schematic (its pending list is not read); the table shows them"
	$(PYTHON) tools/results_table.py "$$(cat build/labels/elastic_ohm_schematic.txt) (schematic) and $$(cat build/labels/elastic_ohm.txt) (extracted)" \
	  build/signoff/elastic_ohm_schematic/spec/values.csv build/signoff/elastic_ohm/spec/values.csv

# CORNER CROSSINGS
# Not part of make check. It takes about 80 s on 8 cores and rewrites doc/crossings.rst.
crossings: $(VENV)/ready
	$(PYTHON) tools/crossings.py "make crossings at commit $$(git describe --always --dirty)"


