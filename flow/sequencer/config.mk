# Sequencer on sky130hd, stock OpenROAD flow at the slow and fast libraries

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export SEQUENCER_FLOW = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_FLOW)/../../rtl/sequencer.sv
export SDC_FILE      = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 3000

# The kit's half-adder chains are too slow at the slow library for the
# counters' incrementers, so synthesis maps them from plain gates.
export ADDER_MAP_FILE :=

# Repair at both libraries
# The stock flow repairs one corner unless CORNERS is given.
# ss_n40C_1v60 is the slower of the two slow libraries for this netlist, and
# ff_n40C_1v95 the faster of the two fast ones.
SEQUENCER_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Timing repair after the tree
# The SDC is sourced again there, and SDC_FILE is no longer set at that step.
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# Repair margins
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Slack of each corner, for the figures
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/corner_report.tcl
