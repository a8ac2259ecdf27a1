#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/home" "$work/flow.log"
mkdir -p "$work/home/runtime"
chmod 700 "$work/home/runtime"

# HOME and Qt's runtime folder under build/flow, so that an empty or missing HOME serves and nothing is
# written outside it; make -C leaves every output under WORK_HOME
HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow failed: $work/flow.log" >&2; exit 1; }

base=ihp-sg13g2/cunsc_ctrl/base
exec tclsh "$root/flow/figures.tcl" "$work/reports/$base/6_finish_corners.rpt" \
  "$work/logs/$base/6_report.json" "$work/logs/$base/5_2_route.json"
