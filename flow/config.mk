# Honsar SAR logic flow settings

export DESIGN_NAME = honsar_sar
export DESIGN_NICKNAME = honsar_sar
export PLATFORM = ihp-sg13g2

# Project files
export HONSAR_FLOW = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export HONSAR_ROOT = $(abspath $(HONSAR_FLOW)/..)
export VERILOG_FILES = $(HONSAR_ROOT)/rtl/honsar_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HONSAR_FLOW)/honsar_sar.sdc

# Liberty corners of the kit
# The kit's own views are read, one revision newer than the copies in the flow's platform folder.
export HONSAR_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HONSAR_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(HONSAR_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(HONSAR_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The stock power ring needs a core of 100 um or more.
export CORE_AREA = 20 20 120 120
export DIE_AREA = 0 0 140 140
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(HONSAR_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too. At 100 um between buffers the root drove 16 branches, so
# they are 50 um apart. Small buffers serve, since at 3.2 MHz the tree's power counts and its delay does not
# (the tree builder's own buf_8 cost 2.8 uW more).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# Routing
export FASTROUTE_TCL = $(HONSAR_FLOW)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
