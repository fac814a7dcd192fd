# zamreg_cal on ihp-sg13g2: the stock flow's settings, run through flow/run.sh
zamreg_flow := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# flow/run.sh writes the helper Tcl (tracks, global-route adjustment) here
ifeq ($(strip $(ZAMREG_FLOW_TCL)),)
  $(error ZAMREG_FLOW_TCL is not set: run the flow through flow/run.sh)
endif

export DESIGN_NAME = zamreg_cal
export DESIGN_NICKNAME = zamreg_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(zamreg_flow)/../rtl/zamreg_cal.sv
export SDC_FILE = $(zamreg_flow)/constraint.sdc

# SystemVerilog through the slang frontend built into Yosys (enum types, always_ff)
export SYNTH_HDL_FRONTEND = slang

# Repair and time both extremes; the platform's copies of the Liberty are an older revision
stdcell_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(stdcell_lib)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan: about 2,300 um2 of cells (24 registers); the power ring needs a core of 100 um and 20 um
# around it.
# Corners sit on the site grid (0.48 x 3.78 um).
export DIE_AREA = 0 0 140.64 147.42
export CORE_AREA = 20.16 22.68 120.48 124.74
export PLACE_DENSITY = 0.60

# Tracks on the cells' grid (0.48 um across, 0.42 um up) in place of the platform's
export MAKE_TRACKS = $(ZAMREG_FLOW_TCL)/make_tracks.tcl
export FASTROUTE_TCL = $(ZAMREG_FLOW_TCL)/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the leaves, and the root needs repeaters
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold repaired 100 ps past zero at both corners
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fixed seed for the detailed router
export OR_SEED = 7
