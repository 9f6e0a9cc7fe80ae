#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : the sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# flow/run.sh [WORK] runs synthesis to finish with flow/config.mk. Logs,
# objects, reports and results go under WORK (default build/flow), which is
# emptied first, so that no step is taken from an earlier run. The flow's
# lvs target fails as installed and is not run.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow runs in WORK, so that what it writes beside its four folders
# stays there too.
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
