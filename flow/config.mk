# ---------------------------------------------------------------------------
# config.mk    stock flow settings of the sequencer
# ---------------------------------------------------------------------------

export DESIGN_NAME     = lta_sequencer
export DESIGN_NICKNAME = lta_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(SEQUENCER_ROOT)/rtl/lta_sequencer.sv
export SDC_FILE        = $(SEQUENCER_ROOT)/flow/lta_sequencer.sdc
export SEQUENCER_SDC   = $(SDC_FILE)

# Corners
SEQUENCER_LIBS        := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA        = 0 0 64 64
export CORE_AREA       = 5.52 5.44 58.42 58.48
export PLACE_DENSITY   = 0.45

# Clock tree
# The tree is built of small buffers without latency balancing, and
# post_cts.tcl takes them out again, because the clock pin reaches only the
# four clock gates.
export CTS_ARGS        = -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2 \
                         -no_insertion_delay -dont_use_dummy_load

# Timing repair
# The tree is built without repair, and POST_CTS_TCL reads the SDC again so
# that the port budgets count from the built tree before repair runs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

export NUM_CORES              = 2
export SKIP_LAST_GASP         = 1
