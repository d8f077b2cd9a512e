# Aarix sequencer in the stock OpenROAD flow
export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW)/../rtl/sequencer.sv)
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired to 0.1 ns and not to zero, to leave room for the change from estimated to extracted wires.
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/corners.tcl

# floorplan
# The 17.5 um margin holds the platform's power ring around the core.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 17.5 17.5 62.5 62.5
export PDN_TCL = $(SEQUENCER_FLOW)/pdn.tcl

# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get pitches of 0.48 um across and 0.42 um up,
# and global routing gets a layer adjustment of 0.3 in place of 0.05.
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# clock tree
# Liberty allows a fanout of 8, on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler only. The platform's list has decap cells, which are left out here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
