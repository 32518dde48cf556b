#!/usr/bin/env bash
# errclk controller place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/work/flow}
cores=${NUM_CORES:-2}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# check tools
# The flow reads the SystemVerilog with the read_slang that this Yosys has built in.
if ! yosys -q -p "help read_slang" >/dev/null 2>&1; then
  echo "flow: $(command -v yosys || echo yosys) has no read_slang" >&2
  exit 1
fi
: "${FLOW_HOME:?FLOW_HOME must name the flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# start from an empty work area
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/timing"

# run the stock flow to the routed design
echo "flow: synthesis to detailed routing in $work"
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  CONTROLLER_HOME="$root" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  route

# time each corner on its own
results=$work/results/ihp-sg13g2/errclk_ctrl/base
mkdir -p "$work/timing"
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  CONTROLLER_HOME="$root" TIMING_CORNER=$corner TIMING_DIR="$work/timing" \
    ODB_FILE="$results/5_route.odb" \
    openroad -no_init -threads "$cores" -exit "$root/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 \
    || { tail -20 "$work/timing/$corner.log"; echo "flow: timing failed at $corner" >&2; exit 1; }
done
echo "flow: done"
