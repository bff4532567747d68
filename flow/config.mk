flow_folder := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_folder)/../rtl/sequencer.sv
export SDC_FILE = $(flow_folder)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The power ring needs a core of at least 100 um on a side, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(flow_folder)/tracks.tcl
export FASTROUTE_TCL = $(flow_folder)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on clock nets too, and clk_load alone
# has more sinks. Every other clock net spans a few tens of microns, and
# most run at 500 MHz, where each tree buffer would cost about 20 uA, so
# only clk_load gets a tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
	-distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
	-clk_nets clk_load

# fill cells only, because decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Area mapping, because most paths have four periods and the smaller
# netlist leaves room for the hold buffers on COARSE and FINE_IN.
export ABC_AREA = 1

export OR_SEED = 7
export NUM_CORES = 2
