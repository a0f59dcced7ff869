#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
here="$root/flow/dec"
work="${SIGNOFF_DIR:-$root/build/dec_flow}/orfs"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
start=$SECONDS

rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2)
results="$work/results/ihp-sg13g2/dec_sinc3/base"
reports="$work/reports/ihp-sg13g2/dec_sinc3/base"

# STOCK FLOW TO ROUTING
if ! "${orfs[@]}" route > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

# ROUTED DRC
drc_report="$reports/5_route_drc.rpt"
if [ ! -f "$drc_report" ]; then
    echo "error: $drc_report is missing" >&2
    exit 1
fi
drc=$(grep -c "violation type" "$drc_report" || true)

# EXTRACTION, ANTENNAS AND TIMING
figures="$work/figures.txt"
if ! RESULTS_DIR="$results" REPORTS_DIR="$reports" FIGURES="$figures" DEC_SDC="$here/constraint.sdc" \
        SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
        FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
        RCX_RULES="$platform/rcx_patterns.rules" \
        openroad -no_init -no_splash -exit -threads 2 "$here/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 40 "$work/report.log" >&2
    echo "error: the timing report failed, see $work/report.log" >&2
    exit 1
fi

# FIGURES
names=(unrouted_design antenna_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns)
for name in "${names[@]}"; do
    if ! grep -Eq "^$name = -?[0-9.]+(e[-+]?[0-9]+)?$" "$figures"; then
        echo "error: $name is missing or unreadable in $figures" >&2
        exit 1
    fi
done
unrouted=$(sed -n 's/^unrouted_design = //p' "$figures")
echo "drc_violations = $((drc + unrouted))"
grep -v "^unrouted_design" "$figures"
echo "flow_minutes = $(awk "BEGIN {printf \"%.1f\", ($SECONDS - $start) / 60}")"
