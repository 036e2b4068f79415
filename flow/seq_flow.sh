#!/usr/bin/env bash
# ==============================================================================
# seq_flow.sh -- sequencer through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=build/flow
RESULTS=$WORK/results/ihp-sg13g2/dewrx_seq/base
LOGS=$WORK/logs/ihp-sg13g2/dewrx_seq/base
LIBS=$FLOW_HOME/platforms/ihp-sg13g2/lib
export FLOW_HOME

# Flow
# ORFS's make is incremental, so a built tree only has its reports read.
mkdir -p $WORK
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME=$WORK \
        NUM_CORES=2 > $WORK/flow.log 2>&1; then
    tail -n 30 $WORK/flow.log >&2
    echo "seq_flow: the flow failed; see $WORK/flow.log" >&2
    exit 1
fi

# Violations
# Detailed-route DRC and antenna violations after the last repair, and the
# max slew, capacitance and fanout violations of the final report.
metric() {
    python3 - "$1" "$2" <<'PYTHON'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, (int, float)) or value < 0:
    sys.exit(f"seq_flow: no {sys.argv[2]} in {sys.argv[1]}")
print(int(value))
PYTHON
}
violations=0
for key in 5_2_route:detailedroute__route__drc_errors 5_2_route:detailedroute__antenna__violating__nets \
           6_report:finish__timing__drv__max_slew 6_report:finish__timing__drv__max_cap \
           6_report:finish__timing__drv__max_fanout; do
    count=$(metric $LOGS/${key%%:*}.json ${key#*:})
    violations=$((violations + count))
done

# Slack, one corner at a time
# The worst of setup, hold, recovery and removal, with the SDC's derates.
# The flow extracts one SPEF at nominal RC, so its 5% net derate stands in
# for the RC corners.
corner_slack() {
    local log=$WORK/sta_$1.log
    LIBERTY=$2 ODB=$RESULTS/6_final.odb SPEF=$RESULTS/6_final.spef SDC=flow/constraint.sdc \
        openroad -no_init -no_splash -exit flow/corner_slack.tcl > "$log" 2>&1 || {
        echo "seq_flow: OpenSTA failed at $1; see $log" >&2; return 1; }
    awk '/^(setup|hold)_ns = / { n++; if (n == 1 || $3 < worst) worst = $3 }
         END { if (n != 2) exit 1; printf "%.3f\n", worst }' "$log" || {
        echo "seq_flow: no slack in $log" >&2; return 1; }
}
slow=$(corner_slack slow $LIBS/sg13g2_stdcell_slow_1p08V_125C.lib)
fast=$(corner_slack fast $LIBS/sg13g2_stdcell_fast_1p32V_m40C.lib)

echo "violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
