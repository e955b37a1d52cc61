#!/bin/sh
# the stock OpenROAD flow on the lock controller, then its routed database timed at each corner alone; make lvs is
# left out because it fails as installed
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${TALRING_FLOW_WORK:-$root/build/flow}
mkdir -p "$work"
orfs() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" TALRING_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES="${TALRING_FLOW_CORES:-2}" "$@"
}
orfs finish
for corner in slow fast; do
  orfs run CORNERS=$corner RUN_SCRIPT="$root/flow/corner_timing.tcl" RUN_LOG_NAME_STEM=6_timing_$corner
done
