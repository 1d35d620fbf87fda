export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../rtl/seq.sv)
export SDC_FILE = $(abspath $(DESIGN_DIR)/seq.sdc)
export SYNTH_HDL_FRONTEND = slang

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the kit's grid needs a core of about 80 um for its upper-metal stripes
export DIE_AREA = 0 0 115.2 115.2
export CORE_AREA = 17.76 17.64 97.44 97.44
export PLACE_DENSITY = 0.3

# clock tree behind the clock gate only
# clk keeps running in power-down, so it drives the two synchroniser flops and the gate unbuffered, and every
# tree buffer sits on gated_clk. Nine sg13g2_buf_1 of a tree on clk took 1.4 uA at ff_hot.
# The kit's fanout limit of 8 binds the tree too.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk -sink_clustering_size 8 \
	-distance_between_buffers 100 -buf_list sg13g2_buf_1

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
