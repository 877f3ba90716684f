#!/usr/bin/env bash
# Run the palcap_cal testbench
set -euo pipefail
trap 'echo "run_cal_tb: FAILED at line $LINENO" >&2' ERR

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/rtl/tb"

fail() {
  echo "run_cal_tb: $*" >&2
  exit 1
}

# Check the tools
command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"

# Build the bench
mkdir -p "$work"
rm -f "$work/palcap_cal_tb.vvp" "$work/palcap_cal_tb.log"
echo "run_cal_tb: compiling"
iverilog -g2012 -Wall -I "$root/tests" -s palcap_cal_tb -o "$work/palcap_cal_tb.vvp" \
  "$root/rtl/palcap_cal.sv" "$root/tests/palcap_cal_tb.sv"

# Run it, keeping its exit status
echo "run_cal_tb: running"
status=0
vvp -n "$work/palcap_cal_tb.vvp" | tee "$work/palcap_cal_tb.log" || status=$?
[ -s "$work/palcap_cal_tb.log" ] || fail "the bench printed nothing"

# Read the summary
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/palcap_cal_tb.log" | tail -n 1) \
  || fail "no summary line in the bench output"
failures=${summary#*, }
failures=${failures% failed}
echo "failures = $failures"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"
[ "$failures" -eq 0 ] || fail "$failures cases failed"
