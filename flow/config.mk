# babreg trim logic on sky130hd
export DESIGN_NAME = babreg_trim
export DESIGN_NICKNAME = babreg_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(BABREG_ROOT)/rtl/babreg_trim.sv
export SDC_FILE = $(BABREG_ROOT)/flow/babreg_trim.sdc

# slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan of a few dozen cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

export OR_SEED = 7
