# lectune build, tests and sign-off

PYTHON ?= python3
CODE ?= 8

.PHONY: all deps test signoff response cell-bench gain-bench bandpass-bench bias-bench buffer-bench powerdown noise-contrib noise-schematic ac-seeding core-extracted master-bench clean
.DEFAULT_GOAL := all

include mk/sequencer.mk
include mk/logic.mk
include mk/gmid.mk
include mk/flow.mk
include mk/model.mk
include mk/curves.mk
include mk/master.mk

all: sequencer gmid

# the Python packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps sequencer
	$(PYTHON) -m pytest -q tests

signoff: sequencer core-extracted
	signoff run signoff/lectune_core.toml
	signoff run signoff/lectune.toml
	signoff run signoff/lectune_cal.toml

# whole chain at the typical corner and one code, as a PNG
response: deps sequencer core-extracted
	$(PYTHON) scripts/response.py --code $(CODE)

clean:
	rm -rf build spec

BLOCK_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BLOCK_RUNS ?= build/blocks

# one tuned cell (as A1) from power-up with the bias block: the five corners and ff_hot_low,
# then eight mismatch seeds at tt, each at codes 0 and 15
CELL_FIGURES = op_check_mv|fg_minus_out_p_mv|fg_minus_out_n_mv|f_low_hz|f_high_hz|open_loop_db|closed_loop_db|least_margin_mv|least_slack_mv
CELL_RUNS = tt ss_cold ss_hot ff_cold ff_hot ff_hot_low tt:1 tt:2 tt:3 tt:4 tt:5 tt:6 tt:7 tt:8
cell-bench:
	@mkdir -p $(BLOCK_RUNS)/cell
	@for run in $(CELL_RUNS); do \
	  corner=$${run%%:*}; seed=$${run#$$corner}; seed=$${seed#:}; \
	  for code in 0 15; do \
	    name=$${corner}_code$$code$${seed:+_seed$$seed}; out=$(BLOCK_RUNS)/cell/$$name; \
	    $(PYTHON) scripts/block_bench.py benches/blocks/cell_tb.sp --corner $$corner --param code=$$code \
	      $${seed:+--seed $$seed} --out $$out > $$out.txt || exit 1; \
	    echo "$$name $$(grep -E '^($(CELL_FIGURES)) = ' $$out.txt | tr -d ' ' | tr '\n' ' ')$$(grep -h '^least_slack_device' $$out/run.log)"; \
	  done; \
	done

# the front gain stage from power-up, driven through 200 ohm and loaded by BP1's input
GAIN_FIGURES = op_check_mv|gain_db|f_low_hz|f_high_hz|input_nv_rthz|supply_ua|ctot_over_cin|open_loop_db|tail_margin_mv
gain-bench:
	@mkdir -p $(BLOCK_RUNS)/gain
	@for corner in $(BLOCK_CORNERS); do \
	  out=$(BLOCK_RUNS)/gain/$$corner; \
	  $(PYTHON) scripts/block_bench.py benches/blocks/gain_tb.sp --corner $$corner --out $$out > $$out.txt || exit 1; \
	  echo "$$corner $$(grep -E '^($(GAIN_FIGURES)) = ' $$out.txt | tr -d ' ' | tr '\n' ' ')"; \
	done

# one bandpass stage loaded by a second, both end codes; CORNER=name runs another corner
CORNER ?= tt
bandpass-bench:
	for code in 0 15; do \
	  echo "$(CORNER), code $$code"; \
	  $(PYTHON) scripts/block_bench.py benches/blocks/bandpass_tb.sp --corner $(CORNER) --param code=$$code \
	    --out $(BLOCK_RUNS)/bandpass_$(CORNER)_code$$code || exit 1; \
	done

# the bias block's line currents, bias_ok and power-down current, both end codes
# the bias block at the five corners and both end codes, then eight mismatch seeds at tt,
# code 15, and the trim DAC's table from all of them
BIAS_SEEDS := 1 2 3 4 5 6 7 8
bias-bench:
	@mkdir -p $(BLOCK_RUNS)/bias
	@for corner in $(BLOCK_CORNERS); do for code in 0 15; do \
	  out=$(BLOCK_RUNS)/bias/$${corner}_code$$code; echo "$$corner, code $$code"; \
	  $(PYTHON) scripts/block_bench.py benches/blocks/bias_tb.sp --corner $$corner --param code=$$code \
	    --out $$out > $$out.txt || exit 1; cat $$out.txt; \
	done; done
	@for seed in $(BIAS_SEEDS); do \
	  out=$(BLOCK_RUNS)/bias/tt_code15_seed$$seed; \
	  $(PYTHON) scripts/block_bench.py benches/blocks/bias_tb.sp --corner tt --param code=15 --seed $$seed \
	    --out $$out > $$out.txt || exit 1; \
	done
	$(PYTHON) scripts/trim_table.py $(foreach corner,$(BLOCK_CORNERS),$(foreach code,0 15,$(BLOCK_RUNS)/bias/$(corner)_code$(code).txt)) \
	  --nominal $(BLOCK_RUNS)/bias/tt_code15.txt --samples $(foreach seed,$(BIAS_SEEDS),$(BLOCK_RUNS)/bias/tt_code15_seed$(seed).txt)

# the whole IP with en held low: supply current after the ramp, both end codes
powerdown: sequencer core-extracted
	@mkdir -p $(BLOCK_RUNS)/powerdown
	@for corner in $(BLOCK_CORNERS); do for code in 0 15; do \
	  out=$(BLOCK_RUNS)/powerdown/$${corner}_code$$code; \
	  $(PYTHON) scripts/block_bench.py benches/blocks/powerdown_tb.sp --library signoff/lectune.toml --extracted \
	    --corner $$corner --param code=$$code --out $$out > $$out.txt || exit 1; \
	  echo "$$corner, code $$code: $$(tr '\n' ' ' < $$out.txt)"; \
	done; done

# the output buffer from power-up with the bias block, a 50 mV tone per side at its output
buffer-bench:
	for corner in $(BLOCK_CORNERS); do \
	  echo "$$corner"; \
	  $(PYTHON) scripts/block_bench.py benches/blocks/buffer_tb.sp --corner $$corner \
	    --out $(BLOCK_RUNS)/buffer_$$corner || exit 1; \
	done

# every device's noise at the centre, referred to the input, at the worst corner of the
# whole signoff run (ff_hot, code 0): each block's share, then each device with its thermal
# and flicker parts. It runs on the schematic, whose devices keep their block's name; the
# merged extraction is still built, because signoff reads every path the configuration
# names. signoff sim exits 1 when a row misses; the listing then checks the run's own output.
NOISE_RUN = build/signoff/lectune.sim.noise/spec/noise
noise-contrib: sequencer core-extracted
	signoff sim signoff/lectune.toml noise --schematic --corner ff_hot --at code=0 --samples 0 || test $$? -eq 1
	$(PYTHON) scripts/noise_contrib.py $(NOISE_RUN)/ff_hot_code_0*/noise_contrib.raw --depth 3

# the noise row on the schematic at every corner and both end codes (signoff sim prints each
# run's figure and the row's verdict)
noise-schematic: sequencer core-extracted
	signoff sim signoff/lectune.toml noise --schematic --samples 0 --out build/noise-schematic

# the core's extraction by signoff (the drawn core's own configuration), with each bank's
# parallel units merged into one device, which the whole-chain benches simulate
.PHONY: core-extracted
core-extracted: layout-gds
	signoff extract signoff/lectune_core.toml lectune_core
	$(PYTHON) scripts/merge_devices.py build/extracted/lectune_core.spice build/extracted/lectune_core_merged.spice

# whole chain at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: sequencer core-extracted
	$(PYTHON) scripts/crossings.py all

# a code change while running (review R20): power-up at one end code, a step to the other
# at 4 us, ready and every stage output through the sequencer's re-run; outside CI
CODE_STEPS = tt:0:15 tt:15:-15 ss_cold:0:15 ss_cold:15:-15
.PHONY: code-step
code-step: sequencer core-extracted
	@mkdir -p build/code_step
	@for run in $(CODE_STEPS); do \
	  corner=$${run%%:*}; rest=$${run#*:}; code=$${rest%%:*}; step=$${rest#*:}; \
	  out=build/code_step/$${corner}_code$${code}_step$${step}; \
	  $(PYTHON) scripts/block_bench.py benches/code_step.sp --library signoff/lectune.toml --extracted \
	    --corner $$corner --param code=$$code --param code_step=$$step --out $$out > $$out.txt || exit 1; \
	  vdd=$$(grep -h '^.param vdd=' $$out/run.sp | tail -1 | cut -d= -f2); \
	  echo "$$corner, code $$code by $$step: $$($(PYTHON) scripts/code_step.py --dir $$out --vdd $$vdd | tr '\n' ' ')"; \
	done

# the ac bench's .op with and without the seeding: resets and ready at each (tt, code 0)
AC_RUN = build/signoff/lectune.sim.ac/spec/ac
ac-seeding: sequencer core-extracted
	signoff sim signoff/lectune.toml ac --corner tt --at code=0 --samples 0 || test $$? -eq 1
	cd $(AC_RUN)/tt_code_0*/ && \
	  grep -E '^op_(rst[123]|ready)_v = [-+0-9.eE]+$$' run.log && \
	  test $$(grep -cE '^op_(rst[123]|ready)_v = [-+0-9.eE]+$$' run.log) -eq 4 && \
	  $(PYTHON) $(CURDIR)/scripts/unseeded_op.py run.sp unseeded.sp && \
	  ngspice -b unseeded.sp > unseeded.log 2>&1 && \
	  grep -E '^unseeded_(rst[123]|ready)_v = [-+0-9.eE]+$$' unseeded.log && \
	  test $$(grep -cE '^unseeded_(rst[123]|ready)_v = [-+0-9.eE]+$$' unseeded.log) -eq 4

# lectune_core drawn by its gdstk script, with a picture for the documents. LVS compares it
# with the core's schematic less the estimated wire loads, which the extraction replaces.
CORE_SCHEMATIC = spice/lectune_core.spice spice/lectune_gain.spice spice/lectune_bandpass.spice spice/lectune_cspfg.spice
.PHONY: layout layout-gds
layout-gds:
	$(PYTHON) -m pip install -q gdstk
	mkdir -p build/layout
	grep -hv '^cwire_' $(CORE_SCHEMATIC) > build/layout/lectune_core_lvs.spice
	$(PYTHON) layout/lectune_core.py

layout: layout-gds
	$(PYTHON) layout/lectune_core.py --png doc/lectune_core_layout.png
