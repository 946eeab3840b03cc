export DESIGN_NAME     = ft_logic
export DESIGN_NICKNAME = ft_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FIELDTRIM_ROOT)/rtl/ft_logic.sv $(FIELDTRIM_ROOT)/rtl/ft_calib.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FIELDTRIM_ROOT)/flow/ft_logic.sdc
# A 1 MHz clock leaves ample slack, so synthesis maps for area and leakage.
export ABC_AREA           = 1
export FIELDTRIM_SDC      = $(SDC_FILE)

# LIBERTY CORNERS
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FIELDTRIM_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets as well.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FIELDTRIM_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
export FASTROUTE_TCL = $(FIELDTRIM_ROOT)/flow/fastroute.tcl

# FILL
# Decap cells are left out, so only fill cells are placed before detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
