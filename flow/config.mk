# bacsub_ctrl on the stock OpenROAD flow, ihp-sg13g2

export DESIGN_NAME = bacsub_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BACSUB_ROOT)/rtl/bacsub_ctrl.sv
export SDC_FILE = $(BACSUB_ROOT)/flow/bacsub_ctrl.sdc
export BACSUB_SDC = $(SDC_FILE)

# Registers as two kit latches each, as in the benches' netlist
export DFF_MAP_FILE = $(BACSUB_ROOT)/flow/latch_pair.v

# Off the cells that flow/synth.tcl keeps out of the benches' netlist; the platform
# adds its own list to this one
export DONT_USE_CELLS = sg13g2_nor3* sg13g2_nor4* sg13g2_or3* sg13g2_or4* \
	sg13g2_nand4* sg13g2_and4* sg13g2_a221oi* sg13g2_mux*

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners, since the stock flow repairs one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Keep the hold buffers of flow/post_cts.tcl through the repair after global routing
export SKIP_BUFFER_REMOVAL = 1

# Repair after the tree with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BACSUB_ROOT)/flow/post_cts.tcl

# Keep clock fanout within the kit's limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_8

# Tracks on the cells' grid, and a layer adjustment of 0.3 that eases detailed routing
export MAKE_TRACKS = $(BACSUB_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BACSUB_ROOT)/flow/fastroute.tcl

# Figures for the bench, after the flow's own final report
export POST_FINAL_REPORT_TCL = $(BACSUB_ROOT)/flow/final_checks.tcl

# Fill with fillers alone, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
