#!/bin/sh
# The logic through the stock OpenROAD flow of the asap7 platform: rtl/ to a routed, filled block,
# every output under build/flow/ (WORK_HOME), nothing written into $FLOW_HOME.
#   flow/run.sh [make target...]      default target: the whole flow (finish)
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the stock OpenROAD flow's folder)}"
work="$root/build/flow"
mkdir -p "$work"
# two threads for the router and the placer
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" \
  WORK_HOME="$work" FLOW_VARIANT=zebra NUM_CORES="${FLOW_CORES:-2}" "$@"
