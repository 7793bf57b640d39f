# The master oscillator against the whole chain's centre (kappa) over the five corners and
# ff_hot at 1.62 V, at codes 0, 8 and 15, with each code's spread against tt

MASTER_RUNS ?= build/master
MASTER_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_hot_low
MASTER_CODES := 0,8,15
MASTER_JOBS ?= 3

.PHONY: master-bench

master-bench: deps sequencer core-extracted
	@mkdir -p $(MASTER_RUNS)
	$(PYTHON) scripts/master_kappa.py --corners $(MASTER_CORNERS) --codes $(MASTER_CODES) \
	  --jobs $(MASTER_JOBS) --out $(MASTER_RUNS)
