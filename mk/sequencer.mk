# Start-up sequencer: synthesis, SPICE netlist and bench

PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
NGSPICE ?= ngspice
PYTHON ?= python3

SEQUENCER_VERILOG := build/rtl/lectune_sequencer.v
SEQUENCER_SPICE := build/rtl/lectune_sequencer.spice
SEQUENCER_BENCH := benches/blocks/sequencer_tb.sp
SEQUENCER_BENCH_LOG := build/rtl/sequencer_tb.log

.PHONY: sequencer sequencer-tb

sequencer: $(SEQUENCER_VERILOG) $(SEQUENCER_SPICE)

# Yosys hands abc a temporary folder, which must be writable.
$(SEQUENCER_VERILOG): rtl/lectune_sequencer.sv rtl/synth.ys
	mkdir -p $(dir $@)
	TMPDIR=/tmp $(YOSYS) -q -s rtl/synth.ys

$(SEQUENCER_SPICE): $(SEQUENCER_VERILOG) scripts/gate_netlist.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/gate_netlist.py $(SEQUENCER_VERILOG) -o $@

sequencer-tb: $(SEQUENCER_SPICE) $(SEQUENCER_BENCH)
	$(NGSPICE) -b $(SEQUENCER_BENCH) > $(SEQUENCER_BENCH_LOG) 2>&1 || { cat $(SEQUENCER_BENCH_LOG); exit 1; }
	grep -E '^[a-z0-9_]+ += ' $(SEQUENCER_BENCH_LOG)
