# ============================================================================
# config.mk   ORFS design configuration of lt_sar
# ============================================================================
export DESIGN_NAME     = lt_sar
export DESIGN_NICKNAME = lt_sar
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(LT_ROOT)/rtl/lt_sar.sv
export SDC_FILE           = $(LT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast views from the PDK, both repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# Port buffers
# The resizer picks clkdlybuf4s15_1 for port buffers by default, a delay
# cell that added 0.2 ns to every DAC step at ss_n40C_1v60.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Timing repair
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LT_ROOT)/flow/post_cts.tcl
export LT_SDC                 = $(LT_ROOT)/flow/constraint.sdc

export REMOVE_CELLS_FOR_EQY = sky130_fd_sc_hd__tapvpwrvgnd*
