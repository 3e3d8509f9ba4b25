# ---------------------------------------------------------------------------
# post_cts.tcl    port budgets and repair after the clock tree
# ---------------------------------------------------------------------------

# Clock buffers out
# The clock pin and each clock gate drive their few registers directly,
# because a buffer clocked every cycle costs more than the wire it drives.
set clock_buffers [get_cells -quiet clkbuf_*]
if {[llength $clock_buffers]} {
    remove_buffers {*}$clock_buffers
}

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
