# Start-up sequencer: synthesis, SPICE netlist and bench

PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
NGSPICE ?= ngspice
PYTHON ?= python3

SEQUENCER_VERILOG := build/rtl/lectune_sequencer.v
SEQUENCER_SPICE := build/rtl/lectune_sequencer.spice
SEQUENCER_CELLS := build/rtl/sky130_fd_sc_hd_cells.spice
SEQUENCER_BENCH := benches/blocks/sequencer_tb.sp
SEQUENCER_BENCH_LOG := build/rtl/sequencer_tb.log

.PHONY: sequencer sequencer-tb

sequencer: $(SEQUENCER_VERILOG) $(SEQUENCER_SPICE)

# Yosys hands abc a temporary folder, which must be writable.
$(SEQUENCER_VERILOG): rtl/lectune_sequencer.sv rtl/synth.ys
	mkdir -p $(dir $@)
	TMPDIR=/tmp $(YOSYS) -q -s rtl/synth.ys

# The cell copy renames '#' nodes, which a snapshot of the transient would drop.
$(SEQUENCER_CELLS): scripts/cell_copy.py
	mkdir -p $(dir $@)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/cell_copy.py -o $@

$(SEQUENCER_SPICE): $(SEQUENCER_VERILOG) $(SEQUENCER_CELLS) scripts/gate_netlist.py
	$(PYTHON) scripts/gate_netlist.py $(SEQUENCER_VERILOG) --cells $(SEQUENCER_CELLS) -o $@

sequencer-tb: $(SEQUENCER_SPICE) $(SEQUENCER_BENCH)
	$(NGSPICE) -b $(SEQUENCER_BENCH) > $(SEQUENCER_BENCH_LOG) 2>&1 || { cat $(SEQUENCER_BENCH_LOG); exit 1; }
	grep -E '^[a-z0-9_]+ += ' $(SEQUENCER_BENCH_LOG)
