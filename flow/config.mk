# Calibration logic on the stock flow

FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
REPO_ROOT := $(abspath $(FLOW_FOLDER)/..)

export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REPO_ROOT)/logic/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_FOLDER)/constraint.sdc
# The flow unsets SDC_FILE before its post-CTS hook, which reads the constraints again under this name.
export CAL_SDC_FILE = $(SDC_FILE)
export CAL_CLOCK_GATE_TCL = $(FLOW_FOLDER)/clock_gate.tcl
export ABC_CLOCK_PERIOD_IN_PS = 50000

# Slow and fast corners, from the platform's own library lists
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree from the hook, once the port delays follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_FOLDER)/post_cts.tcl

# Tracks on the cells' grid, and a lighter global routing adjustment
export MAKE_TRACKS = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
