export DESIGN_NAME = lna_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR_LNA)/../rtl/lna_trim.sv
export SDC_FILE = $(FLOW_DIR_LNA)/constraint.sdc

export SYNTH_ARGS = -noabc
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.5
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# the tree is built below the search's clock gate only, because a tree on CLK ahead of the gate
# would keep toggling in sleep with EN high
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 -clk_nets search_clock
