#!/bin/sh
# prints violations, setup_slack_ns and hold_slack_ns of the routed eq_sequencer
#
# violations is the sum of the detailed router's DRC entries, the nets that break the
# antenna rule, and the pins and nets over the Liberty max slew, max capacitance or
# max fanout at the worse of the two corners. Slacks are the worst over the slow and
# fast corner, each timed in its own session on the extracted parasitics with a 5 %
# derate (flow/corner_timing.tcl).
#
# The stock flow's "make lvs" fails as installed, so it is not run here.
set -e
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/eq_sequencer/base
reports=$work/reports/ihp-sg13g2/eq_sequencer/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib

if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not name the OpenROAD flow scripts" >&2
    exit 1
fi

# stock flow, from a clean work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# sign-off timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! FLOW_RESULTS="$results" FLOW_SDC="$root/flow/eq_sequencer.sdc" CORNER_NAME=$corner \
            CORNER_LIBERTY="$liberty" openroad -exit -no_init -threads 1 \
            "$root/flow/corner_timing.tcl" > "$work/timing_$corner.rpt" 2>&1; then
        cat "$work/timing_$corner.rpt" >&2
        echo "run.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

exec python3 "$root/scripts/flow_figures.py" --drc "$reports/5_route_drc.rpt" \
    "$work/timing_slow.rpt" "$work/timing_fast.rpt"
