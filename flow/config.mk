PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tabis_seq
export DESIGN_NICKNAME = tabis_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tabis_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/tabis_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# TIMING CORNERS
# The kit has no 1.98 V fast view, so the 1.95 V one stands for the top of the supply range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A 50 um square leaves room for one met4 and one met5 strap of the kit's grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4
