#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run.sh                   trim logic through the ORFS flow to routing
# ------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
log=$work/flow.log

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Every run starts empty, because the stock rules do not depend on
# config.mk and would keep results of an older configuration.
rm -rf "$work"/{logs,objects,reports,results} "$log"

step() {
    echo "run.sh: $1" >> "$log"
    shift
    if ! "$@" >> "$log" 2>&1; then
        tail -n 40 "$log" >&2
        echo "run.sh: the flow stopped, see $log" >&2
        exit 1
    fi
}

step "synthesis to routing" "${orfs[@]}" route
step "corner reports" "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=5_4_corners
