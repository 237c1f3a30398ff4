export DESIGN_NAME = dll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(DLL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DLL_ROOT)/flow/dll_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this one.
export DLL_SDC = $(SDC_FILE)

# LIBERTY
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Synthesis maps against the slow corner, where the longest paths are timed, and aims short of the
# period to leave the repair some room.
export LIB_FILES = $(SLOW_LIB_FILES)
export ABC_CLOCK_PERIOD_IN_PS = 4500

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export MAKE_TRACKS = $(DLL_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
# The stock arguments with no delay buffers. TritonCTS would otherwise pad the ungated tree to the
# latency of the gate latches, which moves the codes about 0.1 ns later at the slow corner.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay
export POST_CTS_TCL = $(DLL_ROOT)/flow/post_cts.tcl

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(DLL_ROOT)/flow/fastroute.tcl
# Decap cells are left out of the fill, as they break the kit's rules next to some cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
