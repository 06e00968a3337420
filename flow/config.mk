# ============================================================================
# config.mk -- OpenROAD flow settings of the sinc3 decimator
# ============================================================================
# The flow runs from $(FLOW_HOME), so every path of the project is absolute.
DECIMATOR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SC_LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME        = sinc3_decimator
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(DECIMATOR_ROOT)/rtl/sinc3_decimator.sv
export SDC_FILE           = $(DECIMATOR_ROOT)/flow/sinc3_decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# 1.6 V at 100 C and 1.95 V at -40 C are the library corners nearest
# outside 1.62 V at 85 C and 1.98 V at -20 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and repair
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
