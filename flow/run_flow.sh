#!/bin/sh
# Runs the stock OpenROAD flow on sar_ctrl. Everything it writes lands in build/flow; make runs there, since
# the flow drops stray files in its working folder. Extra arguments go to the flow's make (a target, say).
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"
cd "$work"
# The flow's makefile runs its stages in order; a parallel make above would hand it its job slots
unset MAKEFLAGS MFLAGS
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@"
