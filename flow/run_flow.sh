#!/bin/sh
# usage: flow/run_flow.sh [target ...], default finish
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow/orfs}
: "${FLOW_HOME:?FLOW_HOME is not set}"

mkdir -p "$work"
cd "$work"
[ $# -gt 0 ] || set -- finish
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" "$@"
