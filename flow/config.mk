flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/sar_logic.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform looks for a literal -period in the SDC, which takes it from a variable
export ABC_CLOCK_PERIOD_IN_PS = 357140

# the RTL instantiates its clock gates by name, so they survive the platform's dont_use on
# sg13g2_lgcp_1; run_flow.py fails if the routed design has lost one

# the ports drive and take the block's neighbours directly; a buffer on each would switch with
# every dac line and with cmp_clk
export DONT_BUFFER_PORTS = 1

# floorplan; the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.7

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree; cts_gated.tcl drives the root's sinks through one buffer for each 8 of them and keeps
# CTS off every gated net that its gate drives alone, so CTS builds only the trees under the code
# and test registers' gates, which exceed Liberty's fanout limit of 8. These switch only at eoc and
# in test frames; they take the smallest buffers, no dummy loads and no delay buffers (the stock
# settings gave 9.8 uW, 4.9 uW of it in the tree), and hold repair covers the skew that is left.
export PRE_CTS_TCL = $(flow_dir)/cts_gated.tcl
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 50 \
  -sink_clustering_size 8 -macro_clustering_size 8 -buf_list {sg13g2_buf_1 sg13g2_buf_2} \
  -root_buf sg13g2_buf_2 -dont_use_dummy_load -no_insertion_delay

# routing; decap cells break rule M1.b, so the rows are filled with fill cells alone
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
export OR_SEED = 1
