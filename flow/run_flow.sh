#!/usr/bin/env bash
# Honsar SAR logic flow

set -euo pipefail

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "sar_flow: FLOW_HOME does not name the OpenROAD flow's folder"
    exit 1
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Tool settings
# Yosys's abc hangs where TMPDIR is long. The flow runs on two threads.
export TMPDIR=/tmp
export NUM_CORES=2

# Run the stock flow
# The flow works in its own folder under build/, so that the extractor's scratch files land there too.
echo "sar_flow: running the stock flow in $work"
cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 \
    | tee flow.log | sed -u -n 's/^Running .*, stage \(.*\)$/sar_flow: stage \1/p' || {
    tail -n 40 flow.log
    echo "sar_flow: the flow stopped, its log is $work/flow.log"
    exit 1
}

# Simulate the routed netlist for its activity
# The cells' timing checks are left out, since Icarus does not take their ifnone paths.
echo "sar_flow: simulating the routed netlist for its activity"
results=$work/results/ihp-sg13g2/honsar_sar/base
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
{
    iverilog -g2012 -gno-specify -s honsar_sar_activity -o activity.vvp "$cells/sg13g2_udp.v" \
        "$cells/sg13g2_stdcell.v" "$root/flow/honsar_sar_activity.sv" "$results/6_final.v" &&
    vvp -n activity.vvp +dump=activity.vcd
} >activity.log 2>&1 || {
    tail -n 20 activity.log
    echo "sar_flow: the activity simulation stopped, its log is $work/activity.log"
    exit 1
}

# Report slack, antennas and power
# Each corner is read in a session of its own, with the flow's extracted parasitics.
rm -f sar_flow.rpt
for corner in slow fast typical; do
    echo "sar_flow: reporting the routed logic at the $corner corner"
    HONSAR_CORNER=$corner HONSAR_RESULTS=$results HONSAR_REPORT=$work/sar_flow.rpt HONSAR_ROOT=$root \
        HONSAR_ACTIVITY=$work/activity.vcd \
        openroad -exit -no_init -no_splash -threads 2 "$root/flow/report.tcl" >report_$corner.log 2>&1 || {
        tail -n 40 report_$corner.log
        echo "sar_flow: the report stopped at the $corner corner, its log is $work/report_$corner.log"
        exit 1
    }
done
echo "sar_flow: report in $work/sar_flow.rpt"
