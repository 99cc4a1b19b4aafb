LOGIC_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bucor_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(LOGIC_DIR)/bucor_ctrl.sv
export SDC_FILE = $(LOGIC_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit has no Liberty at 1.62 V or 1.98 V. The nearest are ss at 1.60 V and 100 C,
# and ff at 1.95 V and -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired to 0.2 ns, so that it stays met under the 5 % derate of the final timing.
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# A fixed core of 49 um, so that it spans the 27 um pitch of the met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export OR_SEED = 1
