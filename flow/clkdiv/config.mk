export DESIGN_NAME = clkdiv
export PLATFORM = ihp-sg13g2

DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(DESIGN_DIR)/../..)
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/clkdiv.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# CORNERS
# The kit's own Liberty, the same that the final timing reads.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's grid puts its TopMetal1 straps 13.6 um into the core and needs
# 40 um beyond that, so the core is 60 um wide, far more than the cells need.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cells' grid, so the run writes its own
# (0.48 um across and 0.42 um up on Metal1 to Metal5) and a layer
# adjustment of 0.3 for the global router.
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FINISH
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# The stock metric reports can run without end where a port selects the clock.
# Here a register selects it, but the run times the final database itself at
# each corner, so the reports are skipped.
export SKIP_REPORT_METRICS = 1
