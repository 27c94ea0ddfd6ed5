export DESIGN_NAME = ldo_testctl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_testctl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ldo_testctl.sdc

# DVDD spans 1.62 to 1.98 V. The ss library at 1.60 V and -40 C is the slowest one at light loads, and
# ff at 1.95 V and -40 C, the highest supply characterised, gives the fastest flip-flops.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
