#!/usr/bin/env bash
# ==========================================================================
# run_flow.sh  routes and times the March C- self-test
# ==========================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
    echo "run_flow.sh: give a work folder or set SIGNOFF_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?run_flow.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?run_flow.sh: PDK_ROOT is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_log=$work/flow.log

fail() {
    echo "run_flow.sh: $1" >&2
    if [[ -f ${2:-} ]]; then tail -n 20 "$2" >&2; fi
    exit 1
}

# --------------------------------------------------------------------------
# Stock flow
# --------------------------------------------------------------------------

# A folder used before is cleared, because make would keep stages whose
# inputs it does not track, such as the SDC and this folder's scripts.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Every tool runs in the work folder, because some leave files in the
# current one. The flow's log stays out of stdout, where a line of the
# form 'name = number' would be read as a figure.
start=$SECONDS
(cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) \
    > "$flow_log" 2>&1 || fail "the stock flow stopped" "$flow_log"

results=$work/results/sky130hd/march_bist/base
reports=$work/reports/sky130hd/march_bist/base
for built in "$results/6_final.odb" "$work/logs/sky130hd/march_bist/base/6_report.log"; do
    [[ -s $built ]] || fail "missing $built"
done

# --------------------------------------------------------------------------
# Timing at the slow and fast corners
# --------------------------------------------------------------------------

libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane

time_corner() {
    local corner=$1 liberty=$2 extraction=$3
    (cd "$work" && \
        TIMING_ODB=$results/6_final.odb \
        TIMING_LIBERTY=$libraries/$liberty \
        TIMING_RULES=$rules/$extraction \
        TIMING_SDC=$root/flow/march_bist.sdc \
        TIMING_SPEF=$work/timing_$corner.spef \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_timing.tcl") \
        > "$work/timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner stopped" "$work/timing_$corner.log"
}

time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# --------------------------------------------------------------------------
# Antennas and unrouted nets
# --------------------------------------------------------------------------

(cd "$work" && \
    ROUTE_ODB=$results/6_final.odb \
    ROUTE_ANTENNA_REPORT=$work/antenna.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/route_check.tcl") \
    > "$work/route_check.log" 2>&1 \
    || fail "the route check stopped" "$work/route_check.log"

echo "flow and timing took $((SECONDS - start)) s" >> "$flow_log"

# Figures
python3 "$root/flow/flow_figures.py" \
    --timing "$work/timing_slow.log" \
    --timing "$work/timing_fast.log" \
    --drc "$reports/5_route_drc.rpt" \
    --route "$work/route_check.log"
