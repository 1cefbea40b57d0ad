export DESIGN_NAME = ingavar_ctrl
export DESIGN_NICKNAME = ingavar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../ingavar_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# the post-CTS hook reads the SDC again, and the flow has unset SDC_FILE by then
export INGAVAR_SDC = $(DESIGN_DIR)/constraint.sdc

# the kit's slow and fast corners, beyond the chain's 1.7 V to 1.9 V and -40 C to 85 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan, the core about 30 percent filled
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40
export PLACE_DENSITY = 0.35

# margins
export HOLD_SLACK_MARGIN = 0.1

# the port delays follow the clock tree, so timing is repaired after the tree in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
