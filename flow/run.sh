#!/bin/sh
# usage: flow/run.sh [WORK_HOME], from anywhere; outputs default to build/flow
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the kit's OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
