# flow/run.sh gives DESIGN_CONFIG as an absolute path
export CUNSC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = cunsc_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(CUNSC_ROOT)/rtl/cunsc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CUNSC_ROOT)/flow/cunsc_ctrl.sdc

# ---- corners ------------------------------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---- floorplan ----------------------------------------------------------------------------------------------
# The stock grid's TopMetal1 and TopMetal2 straps (offset 13.6 um, 40 um a pair) need a core about 54 um
# wide, and its rings the platform's 17.5 um margin around it
export DIE_AREA  = 0 0 96 96
export CORE_AREA = 17.5 17.5 78.5 78.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(CUNSC_ROOT)/flow/tracks.tcl

# ---- clock tree and repair ----------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ---- route --------------------------------------------------------------------------------------------------
export FASTROUTE_TCL = $(CUNSC_ROOT)/flow/fastroute.tcl

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- reports ------------------------------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(CUNSC_ROOT)/flow/corner_slack.tcl
