#!/usr/bin/env bash
# agaris_ctrl through the OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${AGARIS_FLOW_WORK:-$root/build/flow}
target=${1:-finish}
results=$work/results/sky130hd/agaris_ctrl/base

# check the tools
for tool in openroad yosys make; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }

# start the whole flow from an empty folder
# The flow's make rules do not follow the RTL or the SDC, so an old result would stand.
if [ "$target" = finish ]; then
  rm -rf "$work"
fi
mkdir -p "$work"

# run the stock flow
echo "flow: $target into $work"
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$target"
[ "$target" = finish ] || exit 0

# report each corner with its own Liberty
mkdir -p "$work/signoff"
for corner in slow fast typical; do
  echo "flow: sign-off report at the $corner corner"
  AGARIS_CORNER=$corner AGARIS_RESULTS=$results AGARIS_SDC=$root/flow/constraint.sdc \
    AGARIS_REPORT=$work/signoff/$corner.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$work/signoff/$corner.log" 2>&1 \
    || { echo "flow: the $corner report failed; see $work/signoff/$corner.log" >&2; exit 1; }
done
echo "flow: done"
