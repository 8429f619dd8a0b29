# ORFS configuration of the March C- controller on sky130hd
SAWTAIL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
SAWTAIL_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sawtail_bist
export PLATFORM = sky130hd
export VERILOG_FILES = $(SAWTAIL_ROOT)/rtl/sawtail_bist.sv
export SDC_FILE = $(SAWTAIL_ROOT)/flow/sawtail_bist.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SAWTAIL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SAWTAIL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port budgets count from the registers' mean clock arrival, which exists only once the tree is built, so timing is
# repaired after the SDC is read again in the post-CTS hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SAWTAIL_ROOT)/flow/post_cts.tcl
export SAWTAIL_SDC = $(SDC_FILE)
