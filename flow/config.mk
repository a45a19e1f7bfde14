# addcfc_ctrl through the kit's stock OpenROAD flow (platform ihp-sg13g2): the design's settings.
# flow/run.sh passes this file as DESIGN_CONFIG; FLOW_DIR is this folder, set by flow/run.sh.
export DESIGN_NAME     = addcfc_ctrl
export DESIGN_NICKNAME = addcfc_ctrl
export PLATFORM        = ihp-sg13g2

# The RTL as simulated, read by slang; SYNTHESIS (set by the flow) makes addcfc_cg the kit's
# integrated clock gate, sg13g2_lgcp_1.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/addcfc_cg.sv $(FLOW_DIR)/../rtl/addcfc_detff.sv \
                       $(FLOW_DIR)/../rtl/addcfc_sync.sv $(FLOW_DIR)/../rtl/addcfc_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/addcfc_ctrl.sdc

# Two corners repaired together (signoff help closing): slow 1.08 V 125 C, fast 1.32 V -40 C,
# the platform's own lists. Synthesis and power take the typical library (LIB_FILES).
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 600 cells: a small core, density as the platform sets it.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too (signoff help closing). The tree is built
# of buf_2 and buf_4: with the buffers the flow picks itself (buf_8) the routed power at 10 MHz
# was 62.6 uW against 55.9 uW, the same worst clock-pin slew at typical (0.18 against 0.17 ns)
# and the same slack within 5 ps (trial runs, full-scale activity of flow/activity_tb.sv).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4

# Routing tracks on the cells' grid and a lighter layer adjustment (signoff help closing).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# No decap cells among the fillers (signoff help closing).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
