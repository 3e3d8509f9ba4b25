#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh    sequencer through the stock flow, timing and power
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/lta_sequencer/base
reports=$work/reports/sky130hd/lta_sequencer/base
logs=$work/logs/sky130hd/lta_sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() {
    echo "error: $1" >&2
    [ -f "$2" ] && tail -n 20 "$2" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/activity"

# Stock flow
# The flow's make must not inherit the caller's make variables.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SEQUENCER_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base finish > "$work/flow.log" 2>&1 \
    || fail "the stock flow stopped" "$work/flow.log"
for file in 6_final.v 6_final.spef 6_final.odb; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file" "$work/flow.log"
done

# Timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    SEQUENCER_CORNER=$corner SEQUENCER_LIB=$lib SEQUENCER_RESULTS=$results \
    SEQUENCER_SDC=$root/flow/lta_sequencer.sdc \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner" "$work/timing_$corner.log"
done

# Frame run of the routed netlist
(
    cd "$work/activity"
    iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s activity_tb -o activity.vvp \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" \
        "$root/flow/activity_tb.sv" "$root/tests/sequencer/converter_model.sv" > build.log 2>&1 \
        || fail "the routed netlist did not compile in Icarus" build.log
    vvp -n activity.vvp > run.log 2>&1 || fail "the routed netlist's frame run failed" run.log
    [ -s activity.vcd ] || fail "the frame run wrote no VCD" run.log
)

# Power at typical
SEQUENCER_LIB=$libs/sky130_fd_sc_hd__tt_025C_1v80.lib SEQUENCER_RESULTS=$results \
SEQUENCER_SDC=$root/flow/lta_sequencer.sdc SEQUENCER_VCD=$work/activity/activity.vcd \
    sta -no_init -no_splash -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1 \
    || fail "OpenSTA's power report stopped" "$work/power.log"

# Figures
cd "$root"
python3 -m mintree.flow_report \
    --timing "$work/timing_slow.log" "$work/timing_fast.log" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --power "$work/power.log" --supply 1.8
