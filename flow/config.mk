# sar_logic on ihp-sg13g2 through the stock flow; logic_flow.sh sets SAR_FLOW (this folder).
export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SAR_FLOW)/../rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAR_FLOW)/sar_logic.sdc
# the SDC again after the tree (SDC_FILE is unset by then)
export SAR_SDC            = $(SAR_FLOW)/sar_logic.sdc

# Corners: the platform's Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Clock tree: fanout 8 at most (Liberty), root buffers every 50 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
# timing repair after the tree, with clk_cmp balanced first
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL  = $(SAR_FLOW)/pre_cts.tcl
export POST_CTS_TCL = $(SAR_FLOW)/post_cts.tcl

# Routing: tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS   = $(SAR_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SAR_FLOW)/fastroute.tcl

# Fill before detailed routing; no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SAR_FLOW)/fill.tcl
