# The logic mudlark_ctrl (rtl/*.sv) through the kit's stock OpenROAD flow ($FLOW_HOME) onto
# sg13g2_stdcell.  Read by flow/run.sh (make -C $FLOW_HOME DESIGN_CONFIG=<this file>), which sets
# FLOW_DIR (this folder) and ROOT (the project's root); work, results, logs and reports go under
# the WORK_HOME that run.sh gives (build/flow by default), never under $FLOW_HOME.
export DESIGN_NAME     = mudlark_ctrl
export DESIGN_NICKNAME = mudlark_ctrl
export PLATFORM        = ihp-sg13g2

# the file list of rtl/synth.tcl; read_slang is Yosys' own SystemVerilog front end
export VERILOG_FILES = $(addprefix $(ROOT)/rtl/,reset_sync.sv cdc_sync.sv fb_monitor.sv \
                         mudlark_regs.sv freq_calc.sv lock_detect.sv mudlark_seq.sv dlf.sv \
                         mudlark_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Timing repaired at both ends of the kit (sg13g2_stdcell slow 1.08 V 125 C, fast 1.32 V -40 C;
# the platform's SLOW_LIB_FILES and FAST_LIB_FILES), not at the typical corner alone.
export CORNERS = slow fast
# hold repaired to 50 ps above zero: the flow's last slack differs from a one-corner session's by
# up to about 25 ps on a small block
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan: about 58,300 um2 of cells after synthesis (4271 cells); 45 % keeps routing easy on
# Metal2-Metal5 with the fanout buffers and hold buffers that repair adds.
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Clock trees: Liberty's fanout limit of 8 binds the tree too, so leaf clusters of 8 at most
# and a root buffer every 100 um
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1-Metal5) and the
# global router's layer adjustment of 0.3
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler only: the platform's list adds decap cells, which are not filled before routing cleanly
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads (the team's share of the machine)
export NUM_CORES = 2
