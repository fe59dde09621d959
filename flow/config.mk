# bhisti_seq through the stock flow on sky130hd

export DESIGN_NAME = bhisti_seq
export PLATFORM    = sky130hd

export SEQ_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export SEQ_ROOT     := $(abspath $(SEQ_FLOW_DIR)/..)

export VERILOG_FILES = $(SEQ_ROOT)/rtl/bhisti_seq.sv
export SDC_FILE      = $(SEQ_FLOW_DIR)/bhisti_seq.sdc

# Slow is ss at -40 C and 1.60 V, next to the ss_cold corner and slower
# here than ss at 100 C. Fast is ff at -40 C and 1.95 V, the fastest hd
# Liberty, faster than ff at 100 C beside the ff_hot corner.
export SEQ_LIB_DIR    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims above zero so that the race at a phase edge that closes
# one window and opens the next keeps some room after routing.
export HOLD_SLACK_MARGIN = 0.1

# floorplan, room for two straps of the kit grid each way
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# The outputs already come from the sequencer's own switch drivers and
# clock buffer, so the flow must not add another stage in front of them.
export DONT_BUFFER_PORTS = 1

# kit cells kept, tie cell padded
export PRE_SYNTH_TCL                = $(SEQ_FLOW_DIR)/preserve.tcl
export PRE_FLOORPLAN_TCL            = $(SEQ_FLOW_DIR)/preserve.tcl
export PRE_PDN_TCL                  = $(SEQ_FLOW_DIR)/pdn_connect.tcl
export POST_PDN_TCL                 = $(SEQ_FLOW_DIR)/preserve.tcl
export PRE_DETAIL_PLACE_TCL         = $(SEQ_FLOW_DIR)/preserve.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SEQ_FLOW_DIR)/preserve.tcl
export PRE_CTS_TCL                  = $(SEQ_FLOW_DIR)/preserve.tcl
export PRE_GLOBAL_ROUTE_TCL         = $(SEQ_FLOW_DIR)/preserve.tcl

# No clock tree. Each phase from the ring drives a few gates, among them the
# dont_touch window cells, which the tree builder would have to rewire
# (ODB-0370); on ph[0], beside the clock enable latch, it also crashes in
# separateMacroRegSinks. It is given the gated clock net alone, which has one
# sink, the kit clock buffer, so it builds nothing.
export CTS_ARGS = -clk_nets gated_clock

# The closing window clocks join after the tree, so timing is repaired then
export SEQ_SDC                = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_FLOW_DIR)/post_cts.tcl

# slack of each corner, for the figures
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW_DIR)/corner_report.tcl

# ABC maps for the ring's shortest period, as the SDC gives it
export ABC_CLOCK_PERIOD_IN_PS = 100000
