# Sequencer on sky130_fd_sc_hd through the stock flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# corners
# Synthesis maps on the typical library. Every OpenROAD step reads the slow and
# the fast library, so that setup and hold are repaired at both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# run
export OR_SEED = 17
export NUM_CORES := $(shell n=$$(nproc); [ "$$n" -gt 2 ] && n=2; echo $$n)
