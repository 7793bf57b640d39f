# Start-up sequencer through OpenROAD-flow-scripts, and its routed layout for the datasheet

FLOW_HOME ?= /opt/orfs/flow
FLOW_GDS := build/flow/results/sky130hd/lectune_sequencer/base/6_final.gds
SEQUENCER_LAYOUT_PNG := doc/lectune_sequencer_layout.png

.PHONY: flow sequencer-layout

# routing and timing figures, from a fresh run
flow:
	$(PYTHON) flow/run.py

$(FLOW_GDS): rtl/lectune_sequencer.sv flow/config.mk flow/constraint.sdc flow/run.py
	$(PYTHON) flow/run.py

sequencer-layout: $(FLOW_GDS) flow/layout_png.py
	klayout -zz -r flow/layout_png.py -rd gds=$(FLOW_GDS) \
	  -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp -rd png=$(SEQUENCER_LAYOUT_PNG)
