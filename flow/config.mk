# ledcds_seq through the stock OpenROAD flow (ORFS) on ihp-sg13g2, sg13g2_stdcell.
# Run by scripts/seq_flow.tcl (make flow), which sets WORK_HOME to build/flow and NUM_CORES:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = ledcds_seq
export DESIGN_NICKNAME = ledcds_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ledcds_seq.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The stock flow repairs timing at one corner unless it is given both: slow (1.08 V, 125 C) for
# setup, fast (1.32 V, -40 C) for hold. Synthesis maps at typical (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: the platform's power ring (TopMetal1/TopMetal2, 5 um wide, 4.5 um off the core) needs
# a core of 100 um or more with 20 um between core and die edge. The sequencer is 64 cells
# (1025 um2) after synthesis, 78 (1145 um2) finished, so the core is 12 % used: the ring sets its
# size, not the logic. Placement density stays at the platform's 0.65.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5,
# and a global-routing layer adjustment of 0.3 (the ihp-sg13g2 notes of `signoff help closing`,
# where routing then took a third of the time).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 sinks at most, and a
# root buffer distance inside the 50-200 um that served on this kit.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Hold is repaired to 50 ps above zero on the flow's estimated parasitics, so that the final
# timing on extracted parasitics (within a few tens of ps of the estimate) stays above zero.
export HOLD_SLACK_MARGIN = 0.05

# Filler cells only, without the platform's sg13g2_decap_4 and _8 (the ihp-sg13g2 notes of
# `signoff help closing`).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The final timing at each corner on its own (the stock report gives the worst over both):
# $(REPORTS_DIR)/6_finish_corners.rpt, read by scripts/seq_flow.tcl.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl
