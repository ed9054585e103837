# ==========================================================================
# config.mk  ORFS configuration of the March C- self-test
# ==========================================================================

export DESIGN_NAME     = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM        = sky130hd

NUNAS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
CELL_LIBS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# --------------------------------------------------------------------------
# Sources and constraints
# --------------------------------------------------------------------------

export VERILOG_FILES      = $(NUNAS_ROOT)/rtl/march_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NUNAS_ROOT)/flow/march_bist.sdc

# The flow erases SDC_FILE before the post-CTS hook, which reads the
# constraints again under this name.
export MARCH_BIST_SDC     = $(SDC_FILE)

# The period is given in ps here because the flow would read the SDC's
# 20 (ns) as 20 ps and map for speed.
export ABC_CLOCK_PERIOD_IN_PS = 20000
export ABC_AREA               = 1

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# --------------------------------------------------------------------------
# Timing repair
# --------------------------------------------------------------------------

# Port delays follow the built clock tree, so the stock repair after CTS
# is replaced by the hook, which reads the SDC again first.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NUNAS_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

export NUM_CORES = 1
