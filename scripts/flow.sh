#!/usr/bin/env bash
# Place and route the calibration logic
set -euo pipefail
trap 'echo "flow: FAILED at line $LINENO" >&2' ERR

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
variant=base

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the tools and the kit
for tool in make openroad yosys iverilog vvp python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow in $flow_home"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"

# Start from an empty work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder"
done
echo "flow: working in $work"

# Run the stock flow one stage at a time
flow_args=(
  -C "$flow_home"
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  FLOW_VARIANT="$variant"
  NUM_CORES=2
)
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make "${flow_args[@]}" "$stage" >"$work/$stage.log" 2>&1; then
    tail -n 30 "$work/$stage.log" >&2
    fail "$stage failed, see $work/$stage.log"
  fi
done

reports="$work/reports/sky130hd/palcap_cal/$variant"
logs="$work/logs/sky130hd/palcap_cal/$variant"
results="$work/results/sky130hd/palcap_cal/$variant"

# Read the figures of the routed block
echo "flow: reading the reports"
figures=$(python3 "$root/scripts/flow_figures.py" --reports "$reports" --logs "$logs") \
  || fail "the reports could not be read"

# Test the reset on the routed netlist
# Its log goes to stderr, so that stdout holds only the progress and the figures.
echo "flow: reset test on $results/6_final.v"
"$root/tests/run_reset_tb.sh" netlist "$results/6_final.v" "$work/reset_tb" >&2 \
  || fail "the reset test failed on the netlist"

echo "$figures"
