export DESIGN_NAME = crivet_test_ctrl
export DESIGN_NICKNAME = crivet_test_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CRIVET_ROOT)/rtl/crivet_test_ctrl.sv
export SDC_FILE = $(CRIVET_ROOT)/flow/crivet_test_ctrl.sdc
export CRIVET_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CRIVET_ROOT)/flow/tracks.tcl

# CORNERS
# The stock flow repairs the typical corner only, so it is given both extremes.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well, so the leaves hold 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CRIVET_ROOT)/flow/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(CRIVET_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
