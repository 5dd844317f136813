# Heacal controller on sky130hd

HEACAL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
HEACAL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = heacal_ctrl
export DESIGN_NICKNAME = heacal_ctrl
export PLATFORM = sky130hd

# Read the kit's clock-gate cell in place of the latch in rtl/heacal_clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HEACAL_ROOT)/rtl/heacal_ctrl.sv $(HEACAL_ROOT)/flow/heacal_clock_gate.sv
export SDC_FILE = $(HEACAL_ROOT)/flow/constraint.sdc

# Repair at both corners
# ss_n40C_1v40 is the slower of the two 1.40 V libraries, because the kit's cells slow down
# when cold at low supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HEACAL_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(HEACAL_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
