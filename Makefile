CORNER ?= tt_1v80_27
CONFIG := signoff/elastic_ohm.toml
BENCHES := function trim drift noise thd ac zvg loop step supply op recovery
BLOCKS := eo_stage1 eo_stage2 eo_stage3 eo_output eo_bias eo_rin
PYTHON ?= python3

.PHONY: sim blocks check test signoff pending pex layout model datasheet sweep crossings

# DESIGN RUNS
sim:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --schematic --samples 0 || exit 1; \
	done

blocks:
	@mkdir -p build/blocks
	@for block in $(BLOCKS); do \
	  echo "== $$block"; \
	  ngspice -b bench/blocks/$${block}_tb.sp > build/blocks/$$block.log 2>&1 || { tail -20 build/blocks/$$block.log; exit 1; }; \
	  grep -E '^[a-z0-9_]+ = ' build/blocks/$$block.log; \
	done

# CHECKS
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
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

model datasheet sweep crossings:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
