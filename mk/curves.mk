# Datasheet curves of the whole chain at tt, core extracted, written to doc/

CURVE_RUNS ?= build/curves
CURVE_CORNER := tt
CURVE_CODE := 8
RESPONSE_CODES := 0 8 15
THD_LEVELS := 50 100 200 300 400
CURVE_CORE := build/extracted/lectune_core_merged.spice

.PHONY: curves curve-response curve-thd curve-startup

curves: curve-response curve-thd curve-startup

# signoff sim exits 1 when a row misses, as it does by design at code 8, so that exit is
# accepted and curves.py reads each run's own response.dat, which must be there
curve-response: deps sequencer $(CURVE_CORE)
	@mkdir -p $(CURVE_RUNS)
	for code in $(RESPONSE_CODES); do \
	  signoff sim signoff/lectune.toml ac --corner $(CURVE_CORNER) --at code=$$code --samples 0 -j 1 \
	    --out $(CURVE_RUNS)/ac_code$$code || test $$? -eq 1 || exit 1; \
	done
	$(PYTHON) scripts/curves.py response --runs $(CURVE_RUNS) --codes $(RESPONSE_CODES) --corner $(CURVE_CORNER)

# The thd and start-up benches run from copies under build/ through block_bench.py, which
# gave the figures of signoff sim at tt (THD at code 8, start-up at codes 0 and 15).
curve-thd: deps sequencer $(CURVE_CORE)
	@mkdir -p $(CURVE_RUNS)
	for level in $(THD_LEVELS); do \
	  out=$(CURVE_RUNS)/thd_$${level}mvpp; rm -rf $$out; mkdir -p $$out; \
	  $(PYTHON) scripts/curves.py thd-deck --level $$level --out $$out.sp || exit 1; \
	  $(PYTHON) scripts/block_bench.py $$out.sp --library signoff/lectune.toml --extracted \
	    --corner $(CURVE_CORNER) --param code=$(CURVE_CODE) --out $$out > $$out.txt || exit 1; \
	done
	$(PYTHON) scripts/curves.py thd $(foreach level,$(THD_LEVELS),$(CURVE_RUNS)/thd_$(level)mvpp) \
	  --code $(CURVE_CODE) --corner $(CURVE_CORNER)

curve-startup: deps sequencer $(CURVE_CORE)
	@mkdir -p $(CURVE_RUNS)
	out=$(CURVE_RUNS)/startup_code$(CURVE_CODE); rm -rf $$out; mkdir -p $$out && \
	$(PYTHON) scripts/curves.py startup-deck --code $(CURVE_CODE) --out $$out.sp && \
	$(PYTHON) scripts/block_bench.py $$out.sp --library signoff/lectune.toml --extracted \
	  --corner $(CURVE_CORNER) --param code=$(CURVE_CODE) --out $$out > $$out.txt && \
	$(PYTHON) scripts/curves.py startup $$out --code $(CURVE_CODE) --corner $(CURVE_CORNER)
