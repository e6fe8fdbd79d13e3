# Wake sequencer through the stock OpenROAD flow on sky130hd

FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(FLOW_DESIGN_DIR)))
SEQUENCER_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# The flow unsets SDC_FILE before the clock tree, so the post-tree script finds it here
export SEQUENCER_SDC = $(FLOW_DESIGN_DIR)/constraint.sdc

# Timing and repair at both ends of the kit's range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# The stock tree arguments, without the dummy load that the tree adds to balance
# its two branches: an inverter hanging on the gated clock only burns clock power
# in a 50-cell block whose skew has room to spare.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# Timing repair waits for the built tree, so that the port budgets see its latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# The clock gate must stay one static and2 or and2b with clk on a true input.
# nor2b would put its B_N inverter on the clock in sleep, and the latch clock
# gates leak and load the clock, so both are kept out with the power-domain
# and probe cells. The delay cells are kept out too, so that hold repair uses
# buffers: their W 0.42 um, L 0.5 um pfet_01v8_hvt fails ngspice's parameter
# check at ss and leaks 38 nA at -20 C and 1.62 V, and up to 625 nA at 1.98 V.
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__lpflow_* \
    sky130_fd_sc_hd__probe_* \
    sky130_fd_sc_hd__probec_* \
    sky130_fd_sc_hd__nor2b_* \
    sky130_fd_sc_hd__dlclkp_* \
    sky130_fd_sc_hd__sdlclkp_* \
    sky130_fd_sc_hd__dlygate4sd* \
    sky130_fd_sc_hd__clkdlybuf4s* \
    sky130_fd_sc_hd__clkinvlp_*

# Floorplan: a 50-cell block, with room for two met4 and met5 straps of the grid
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
