# Hescap SAR logic, ORFS design configuration

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
HESCAP_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = hescap_sar
export DESIGN_NICKNAME = hescap_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HESCAP_ROOT)/rtl/hescap_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Repair setup and hold at both library corners, as sign-off times them one at a time
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_DESIGN_DIR)/pins.tcl

# Tracks on the cells' own grid (0.48 um across, 0.42 um up), and global routing with 30 % of
# each layer held back, because the platform's tracks miss the grid and slow detailed routing
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Clock tree within Liberty's fanout limit of 8, with buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree in a hook of our own, so that the SDC is read again with the
# clock propagated. ORFS has unset SDC_FILE by then, so the path goes under another name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export HESCAP_SDC = $(SDC_FILE)

# Fill without decaps, which are clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
