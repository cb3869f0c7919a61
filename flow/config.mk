export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources
export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/seq.sdc

# liberty
# the kit's views replace the platform's older copies; synthesis maps at typical, as flow/synth.tcl does
export LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
# the stock grid's TopMetal straps need a core of about 54 um or more, so the block is sized for
# them rather than for its 475 um2 of cells
export DIE_AREA = 0 0 96 96
export CORE_AREA = 18 18 78 78
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl

# clock tree
# the liberty fanout limit of 8 binds the clock nets as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
# hold is repaired to 100 ps so that the slack stays positive once the routed block is extracted
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl
# fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
