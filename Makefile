# lectune build, tests and sign-off

PYTHON ?= python3
CODE ?= 8

.PHONY: all deps test signoff response cell-bench bandpass-bench noise-contrib ac-seeding clean
.DEFAULT_GOAL := all

include mk/sequencer.mk
include mk/gmid.mk

all: sequencer gmid

# the Python packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps sequencer
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	signoff run signoff/lectune.toml

# whole chain at the typical corner and one code, as a PNG
response: deps sequencer
	$(PYTHON) scripts/response.py --code $(CODE)

clean:
	rm -rf build spec

# one tuned cell from power-up with the real bias block
cell-bench:
	mkdir -p build/blocks
	ngspice -b benches/blocks/cell_tb.sp > build/blocks/cell_tb.log 2>&1 || { tail -20 build/blocks/cell_tb.log; exit 1; }
	grep -E '^[a-z_]+ += ' build/blocks/cell_tb.log

# one bandpass stage loaded by its real next stage, both end codes
bandpass-bench:
	mkdir -p build/blocks
	for code in 0 15; do \
	  deck=build/blocks/bandpass_tb_code$$code.sp; \
	  sed -e "s/^.param vdd=1.8 code=0/.param vdd=1.8 code=$$code/" \
	      -e "s#benches/blocks/bandpass_tb.sp#$$deck#" benches/blocks/bandpass_tb.sp > $$deck; \
	  ngspice -b $$deck > build/blocks/bandpass_tb_code$$code.log 2>&1 || exit 1; \
	  echo "code $$code"; grep -E '^[a-z0-9_]+ += ' build/blocks/bandpass_tb_code$$code.log; \
	done

# BP1's devices' noise at the centre, referred to the input, ss_hot, code 0
# (signoff sim exits 1 when a row misses; the listing then checks the run's own output)
noise-contrib: sequencer
	signoff sim signoff/lectune.toml noise --corner ss_hot --at code=0 --samples 0 || test $$? -eq 1
	$(PYTHON) scripts/noise_contrib.py build/signoff/lectune.sim.noise/spec/noise/ss_hot_code_0*/noise_contrib.raw \
	  --prefix xtop.xcore.xbp1.

# the ac bench's .op with and without the seeding: resets and ready at each (tt, code 0)
AC_RUN = build/signoff/lectune.sim.ac/spec/ac
ac-seeding: sequencer
	signoff sim signoff/lectune.toml ac --corner tt --at code=0 --samples 0 || test $$? -eq 1
	cd $(AC_RUN)/tt_code_0*/ && \
	  grep -E '^op_(rst[123]|ready)_v = [-+0-9.eE]+$$' run.log && \
	  test $$(grep -cE '^op_(rst[123]|ready)_v = [-+0-9.eE]+$$' run.log) -eq 4 && \
	  $(PYTHON) $(CURDIR)/scripts/unseeded_op.py run.sp unseeded.sp && \
	  ngspice -b unseeded.sp > unseeded.log 2>&1 && \
	  grep -E '^unseeded_(rst[123]|ready)_v = [-+0-9.eE]+$$' unseeded.log && \
	  test $$(grep -cE '^unseeded_(rst[123]|ready)_v = [-+0-9.eE]+$$' unseeded.log) -eq 4

