# DESIGN
export DESIGN_NAME = prbs7_pair
export DESIGN_NICKNAME = coiltx_logic
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_ROOT)/rtl/prbs7_gen.sv $(LOGIC_ROOT)/rtl/prbs7_chk.sv \
                       $(LOGIC_ROOT)/rtl/prbs7_pair.sv
export SDC_FILE = $(LOGIC_ROOT)/flow/prbs7_pair.sdc
export LOGIC_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LOGIC_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout of 8 binds the tree too; timing is repaired after the tree in POST_CTS_TCL
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_ROOT)/flow/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(LOGIC_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# REPORTS
export POST_FINAL_REPORT_TCL = $(LOGIC_ROOT)/flow/final_report.tcl
