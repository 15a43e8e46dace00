# jamrel_ctrl on sky130hd, for the stock flow in $FLOW_HOME
here := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = jamrel_ctrl
export PLATFORM = sky130hd

# Netlist from make ctrl
# The flow takes Yosys's netlist as it is, so every bench and the layout share one gate netlist.
export SYNTH_NETLIST_FILES = $(here)/../build/ctrl/jamrel_ctrl.v
export SDC_FILE = $(here)/jamrel_ctrl.sdc
# The flow unsets SDC_FILE before CTS, so the post-tree hook finds the constraints under this name.
export JAMREL_SDC = $(SDC_FILE)

# Slow and fast corners
# The kit's views nearest the macro's 1.62 to 1.98 V and 0 to 85 C
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Timing repair
# Repair after the tree runs in the hook, once the SDC has been read again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(here)/post_cts.tcl
# Repair works on estimated parasitics, so hold gets 0.1 ns of room over the extracted layout.
export HOLD_SLACK_MARGIN = 0.1
