# agaris_ctrl on sky130hd

export DESIGN_NAME = agaris_ctrl
export DESIGN_NICKNAME = agaris_ctrl
export PLATFORM = sky130hd

export AGARIS_FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export VERILOG_FILES = $(AGARIS_FLOW_DIR)../rtl/agaris_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AGARIS_FLOW_DIR)constraint.sdc

# Leave the adders to ABC
# The kit's full-adder map builds the trim divisor's multiply as a ripple of fa_1 cells,
# 18.4 ns at the slow corner against the 16 ns reference. ABC maps it in 10.6 ns.
export ADDER_MAP_FILE :=

# SDC_FILE is gone once the tree is built, so the post-CTS step reads it under this name
export AGARIS_SDC = $(abspath $(AGARIS_FLOW_DIR)constraint.sdc)

# die for about 23,000 um2 of cells
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.70

# Pad every cell by two sites on either side
# Abutting cells cost the router much of its time, in the pin access of each row of them and
# in met1 shorts between their pins. The density covers the padded cells.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# slow and fast repaired together
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing repair after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(abspath $(AGARIS_FLOW_DIR)post_cts.tcl)

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(abspath $(AGARIS_FLOW_DIR)padding.tcl)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(abspath $(AGARIS_FLOW_DIR)padding.tcl)
export PRE_CTS_TCL = $(abspath $(AGARIS_FLOW_DIR)padding.tcl)
export PRE_GLOBAL_ROUTE_TCL = $(abspath $(AGARIS_FLOW_DIR)padding.tcl)

# antenna margin before detailed routing
export POST_GLOBAL_ROUTE_TCL = $(abspath $(AGARIS_FLOW_DIR)post_grt.tcl)

# detailed routing on the global router's pin access
export PRE_DETAIL_ROUTE_TCL = $(abspath $(AGARIS_FLOW_DIR)pre_drt.tcl)

# skip the flow's own metrics and IR drop, which no figure reads
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
