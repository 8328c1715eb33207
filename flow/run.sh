#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# FRESH WORK AREA
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/home"
mkdir -p "$work/home/runtime"
chmod 700 "$work/home/runtime"

# KLayout and the OpenROAD GUI keep settings under HOME, so both point into the work area, which also keeps
# the run independent of whatever HOME holds.
export HOME="$work/home"
export XDG_RUNTIME_DIR="$work/home/runtime"

# Extraction writes a scratch file into the folder that the flow starts in, so it starts in the work area and
# never inside FLOW_HOME. A calling make's flags and overrides must not reach the flow's own make.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" finish drc
