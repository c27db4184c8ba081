export DESIGN_NAME = braze_cal
export DESIGN_NICKNAME = braze_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BRAZE_ROOT)/rtl/braze_cal.sv
export SDC_FILE = $(BRAZE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty fanout limit of 8 holds for the clock net too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), so tracks are laid on it.
export MAKE_TRACKS = $(BRAZE_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BRAZE_ROOT)/flow/fastroute.tcl

# FILLERS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
