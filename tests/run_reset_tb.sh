#!/usr/bin/env bash
# Run the palcap_cal reset test on the RTL or on a netlist
set -euo pipefail
trap 'echo "run_reset_tb: FAILED at line $LINENO" >&2' ERR

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "run_reset_tb: $*" >&2
  exit 1
}

usage="usage: run_reset_tb.sh rtl [RTL] [WORK] | netlist NETLIST [WORK]"
view=${1:-}
case "$view" in
  rtl)
    design=${2:-$root/rtl/palcap_cal.sv}
    work=${3:-$root/build/rtl/reset_tb}
    ;;
  netlist)
    [ $# -ge 2 ] || fail "$usage"
    design=$2
    work=${3:-$root/build/flow/reset_tb}
    ;;
  *)
    fail "$usage"
    ;;
esac

# Check the tools and the sources
command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"
[ -s "$design" ] || fail "no design in $design"
sources=()
defines=()
if [ "$view" = netlist ]; then
  [ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
  models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  for file in primitives.v sky130_fd_sc_hd.v; do
    [ -s "$models/$file" ] || fail "no cell models in $models/$file"
    sources+=("$models/$file")
  done
  # Give the registers a unit delay so that the zero-delay gates behind them don't race the clock
  defines=(-DFUNCTIONAL "-DUNIT_DELAY=#1")
fi

# Build the test
mkdir -p "$work"
rm -f "$work/reset_tb.vvp" "$work/reset_tb.log" "$work/iverilog.log"
echo "run_reset_tb: compiling the $view view from $design"
iverilog -g2012 -I "$root/tests" "${defines[@]}" -s palcap_cal_reset_tb -o "$work/reset_tb.vvp" \
  "${sources[@]}" "$design" "$root/tests/palcap_cal_reset_tb.sv" >"$work/iverilog.log" 2>&1 \
  || { cat "$work/iverilog.log" >&2; fail "iverilog failed"; }
if grep -qi "error" "$work/iverilog.log"; then
  cat "$work/iverilog.log" >&2
  fail "iverilog reported errors"
fi

# Run it, keeping its exit status
echo "run_reset_tb: running"
status=0
vvp -n "$work/reset_tb.vvp" | tee "$work/reset_tb.log" || status=$?
[ -s "$work/reset_tb.log" ] || fail "the test printed nothing"

# Read the summary
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/reset_tb.log" | tail -n 1) \
  || fail "no summary line in the test output"
failures=${summary#*, }
failures=${failures% failed}
echo "run_reset_tb: $view: $summary"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"
[ "$failures" -eq 0 ] || fail "$failures cases failed"
grep -q '^unknown outputs seen: 0$' "$work/reset_tb.log" || fail "unknown outputs were seen"
