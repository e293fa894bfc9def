#!/bin/sh
# Runs the stock OpenROAD flow on rivdiv_test, from scratch, into build/flow
set -eu
cd "$(dirname "$0")/.."

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME must name OpenROAD-flow-scripts' flow folder" >&2
    exit 1
fi

work="$PWD/build/flow"
rm -rf "$work"
mkdir -p "$work"

# The flow writes into its working folder as well as WORK_HOME, so it runs in
# build/flow. Its output goes to a log, because a bench reads this command's.
started=$(date +%s)
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
        finish drc >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "$(( $(date +%s) - started ))" >"$work/wall_time_s"
