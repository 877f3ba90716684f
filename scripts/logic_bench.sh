#!/usr/bin/env bash
# Run the logic benches
set -euo pipefail
trap 'echo "logic_bench: FAILED at line $LINENO" >&2' ERR

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
params="$root/tests/cases/palcap_model_tt.params"

fail() {
  echo "logic_bench: $*" >&2
  exit 1
}

# Check the tools and inputs
command -v iverilog >/dev/null || fail "iverilog not found"
command -v vvp >/dev/null || fail "vvp not found"
[ -f "$params" ] || fail "no parameter file $params"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Compile a bench, failing on any message from iverilog
compile() {
  local name=$1 top=$2
  shift 2
  echo "logic_bench: compiling $name"
  rm -f "$work/$name.vvp"
  if ! iverilog -g2012 -Wall -s "$top" -o "$work/$name.vvp" "$@" >"$work/$name.iverilog.log" 2>&1; then
    sed 's/^/logic_bench:   /' "$work/$name.iverilog.log" >&2
    fail "iverilog failed on $name"
  fi
  if [ -s "$work/$name.iverilog.log" ]; then
    sed 's/^/logic_bench:   /' "$work/$name.iverilog.log" >&2
    fail "iverilog printed messages for $name, see $work/$name.iverilog.log"
  fi
}

# Run a bench and keep its exit status in $status
# Every line is shown with a prefix, so that no line of a bench's own is taken
# as a figure or an error by whoever reads this script's output.
run() {
  local name=$1
  shift
  echo "logic_bench: running $name"
  status=0
  vvp -n "$work/$name.vvp" "$@" 2>&1 | tee "$work/$name.log" | sed -u "s/^/logic_bench: $name: /" || status=$?
  [ -s "$work/$name.log" ] || fail "$name printed nothing"
}

# Model and calibration logic
compile palcap_logic_tb palcap_logic_tb \
  "$root/rtl/palcap_cal.sv" "$root/rtl/palcap_model.sv" "$root/tests/palcap_logic_tb.sv"
run palcap_logic_tb "+palcap_params=$params"
[ "$status" -eq 0 ] || fail "palcap_logic_tb exited with status $status, see $work/palcap_logic_tb.log"
summaries=$(grep -cE '^failures = [0-9]+$' "$work/palcap_logic_tb.log" || true)
[ "$summaries" -eq 1 ] || fail "palcap_logic_tb printed $summaries summary lines, expected one"
logic_failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$work/palcap_logic_tb.log")
logic_cases=$(grep -cE '^(PASS|FAIL) ' "$work/palcap_logic_tb.log" || true)
listed=$(grep -cE '^FAIL ' "$work/palcap_logic_tb.log" || true)
[ "$logic_cases" -gt 0 ] || fail "palcap_logic_tb closed no case"
[ "$listed" -eq "$logic_failures" ] || fail "palcap_logic_tb lists $listed failed cases but sums $logic_failures"
echo "logic_bench: palcap_logic_tb failed $logic_failures of $logic_cases cases"

# Calibration logic on its own
# The bench ends with $fatal when a case fails, so a non-zero status with
# failed cases counts them, and one without any is a crash.
compile palcap_cal_tb palcap_cal_tb -I "$root/tests" "$root/rtl/palcap_cal.sv" "$root/tests/palcap_cal_tb.sv"
run palcap_cal_tb
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/palcap_cal_tb.log" | tail -n 1) \
  || fail "palcap_cal_tb printed no summary line, see $work/palcap_cal_tb.log"
cal_passed=${summary%% passed*}
cal_failures=${summary#*, }
cal_failures=${cal_failures% failed}
[ $((cal_passed + cal_failures)) -gt 0 ] || fail "palcap_cal_tb closed no case"
if [ "$status" -ne 0 ] && [ "$cal_failures" -eq 0 ]; then
  fail "palcap_cal_tb exited with status $status and no failed case, see $work/palcap_cal_tb.log"
fi
echo "logic_bench: palcap_cal_tb failed $cal_failures of $((cal_passed + cal_failures)) cases"

# Report the total
echo "failures = $((logic_failures + cal_failures))"
