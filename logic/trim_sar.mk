# Trim search logic, ORFS design configuration
export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PARCEL_ROOT)/rtl/trim_sar.sv
export SDC_FILE = $(PARCEL_ROOT)/logic/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and time both corners, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(PARCEL_ROOT)/logic/make_tracks.tcl
export FASTROUTE_TCL = $(PARCEL_ROOT)/logic/fastroute.tcl

# filler cells without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
