#!/bin/sh
# petring_logic through the stock ASAP7 OpenROAD flow: RTL to a routed, finished database, then the
# finished design timed at each library corner alone (flow/sta.tcl: RUN_DIR/sta_slow.rpt, sta_fast.rpt).
#   flow/run.sh RUN_DIR [CORES]    every output under RUN_DIR (ORFS's WORK_HOME), none in $FLOW_HOME;
#                                  CORES defaults to 1 (CI); logs: RUN_DIR/flow.log, RUN_DIR/sta_*.log
set -eu
[ $# -ge 1 ] || { echo "usage: flow/run.sh RUN_DIR [CORES]" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: FLOW_HOME is not set to an ORFS flow folder" >&2; exit 2; }
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
cores=${2:-1}
case "$run" in "$FLOW_HOME"|"$FLOW_HOME"/*) echo "flow/run.sh: RUN_DIR lies inside \$FLOW_HOME" >&2; exit 2;; esac
# each run starts clean: ORFS would otherwise reuse an earlier run's steps
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects" "$run"/sta_*
cd "$run"
orfs() { make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" NUM_CORES="$cores" "$@"; }
orfs finish > "$run/flow.log" 2>&1 || { echo "flow/run.sh: the flow failed (log $run/flow.log)" >&2; exit 1; }
orfs vars > "$run/vars.log" 2>&1 || { echo "flow/run.sh: make vars failed (log $run/vars.log)" >&2; exit 1; }
vars=$(find "$run/objects" -name vars.tcl | head -1)
[ -n "$vars" ] || { echo "flow/run.sh: no vars.tcl under $run/objects" >&2; exit 1; }
for corner in slow fast; do
  STA_CORNER=$corner STA_VARS=$vars STA_OUT="$run/sta_$corner.rpt" \
    openroad -exit -no_init -threads 1 "$here/sta.tcl" > "$run/sta_$corner.log" 2>&1 \
    || { echo "flow/run.sh: sta.tcl at $corner failed (log $run/sta_$corner.log)" >&2; exit 1; }
done
