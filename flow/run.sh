#!/usr/bin/env bash
# flow: ctrl (rtl/ctrl.sv) through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2)
# with flow/config.mk and flow/ctrl.sdc, in $SIGNOFF_DIR (or build/flow), then flow/slack.tcl on the routed
# block (the command bench `flow` of signoff/jialf.toml). Prints slack_slow_ns and slack_fast_ns (worst
# setup or hold slack at each Liberty corner, 5% derate) and route_violations (detailed-route DRC plus
# antenna). Exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
export TMPDIR=/tmp                           # Yosys's abc can hang under a long TMPDIR
orfs() { make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 "$@"; }
var() { orfs -s "print-$1" | sed -n "s/^$1: //p"; }

start=$(date +%s)
if ! orfs > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed (log: $work/flow.log)" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s; log $work/flow.log"
RESULTS_DIR=$(var RESULTS_DIR) REPORTS_DIR=$(var REPORTS_DIR) SDC_FILE=$(var SDC_FILE) \
SLOW_LIB_FILES=$(var SLOW_LIB_FILES) FAST_LIB_FILES=$(var FAST_LIB_FILES)
export RESULTS_DIR REPORTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES
(cd "$work" && openroad -exit -no_init "$root/flow/slack.tcl") > "$work/slack.log" 2>&1 \
  || { tail -20 "$work/slack.log" >&2; echo "flow: timing of the routed block failed" >&2; exit 1; }
num='-?[0-9]+(\.[0-9]+)?'
for f in slack_slow_ns slack_fast_ns route_violations; do
  grep -Eq "^$f = $num\$" "$work/slack.log" || { echo "flow: no figure $f in $work/slack.log" >&2; exit 1; }
done
grep -E "^[a-z_]+ = $num\$" "$work/slack.log"
