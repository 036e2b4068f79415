# ==============================================================================
# config.mk -- ORFS settings of the dewrx sequencer
# ==============================================================================
export DESIGN_NAME     = dewrx_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = rtl/dewrx_seq.sv
export SDC_FILE        = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The flow repairs only the corners it is given, so both extremes are loaded.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Ports
# Every port meets a kit gate a few microns away inside the macro, and the
# nine port buffers leaked about 0.05 uA in power-down at the fast corner.
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = flow/make_tracks.tcl

# Clock tree
# The kit's fanout limit of 8 binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
