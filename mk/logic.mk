# Sequencer logic bench and reset test in Icarus

LOGIC_RUNS ?= build/logic

.PHONY: logic

# both benches on the RTL and on the synthesised netlist
logic: $(SEQUENCER_VERILOG)
	$(PYTHON) scripts/logic_bench.py --out $(LOGIC_RUNS)
