# wake_seq through OpenROAD-flow-scripts ($FLOW_HOME), platform sky130hd: read by the
# stock Makefile as DESIGN_CONFIG (flow/run.sh). Build folders: WORK_HOME, which
# flow/run.sh sets under build/flow/.
export DESIGN_NAME = wake_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/wake_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc

# Two Liberty corners, repaired together (the stock flow repairs one corner otherwise):
# slow ss 100 C 1.60 V and fast ff -40 C 1.95 V, about the macro's supply of 1.62 to
# 1.98 V and -40 to 125 C. Synthesis maps to the platform's typical library.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired 100 ps past zero, as the flow's slack and sign-off's differ a little.
export HOLD_SLACK_MARGIN = 0.1

# Ten flops and their count logic: a small core at a low density.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5

export NUM_CORES = 2
