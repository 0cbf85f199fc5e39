# pw_corr on sg13g2_stdcell
PW_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = pw_corr
export DESIGN_NICKNAME = pw_corr
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PW_FLOW)/../rtl/pw_corr.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PW_FLOW)/pw_corr.sdc

# small die: ~130 registers
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70

# slow and fast, repaired together
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# fanout 8 binds the tree; small buffers at 8 MHz;
# no delay buffers: hold is repaired on the data paths
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size 8 -distance_between_buffers 50 \
  -buf_list sg13g2_buf_2 -no_insertion_delay
# roots: clk_n and the gated clocks of more than 8 sinks
export PRE_CTS_TCL = $(PW_FLOW)/cts_nets.tcl

# tracks on the cells' grid
export MAKE_TRACKS   = $(PW_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PW_FLOW)/fastroute.tcl

# no decap: M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack by corner
export POST_FINAL_REPORT_TCL = $(PW_FLOW)/corners.tcl
