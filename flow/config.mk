# lectune_sequencer on sky130hd, for OpenROAD-flow-scripts (run by flow/run.py)

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lectune_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/lectune_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The specification runs from 1.62 to 1.98 V and -40 to 85 C. The slow file is ss at
# 1.60 V, just below that range. The fast file is ff at 1.95 V, 30 mV short of its top,
# which costs under 10 ps of hold slack by the trend from the kit's 1.76 V file. These
# cells show temperature inversion, so we timed the routed block with each file at
# -40 C and at 100 C and kept the worse: ss at -40 C left 0.41 ns less setup slack than
# at 100 C, and ff at -40 C 0.01 ns less hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns, to leave room for the 5% derate of the final timing,
# which the flow does not apply.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# About 40% of the core is used. Its edges lie on the site and row grid (0.46 by 2.72 um).
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.16 43.52

# Routing seed and threads
# One thread keeps the run small beside the analog benches that CI runs with it.
export OR_SEED = 7
export NUM_CORES = 1
