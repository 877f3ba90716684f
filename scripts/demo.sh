#!/usr/bin/env bash
# Run the demonstration deck at one corner and follow it
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
out="build/signoff/demo"
cd "$root"

# Start the run and follow its log
echo "demo: calibration and two writes and reads of the whole macro at $corner, about 8 minutes of one core"
rm -rf "$out"
signoff sim tests/demo.toml demo --corner "$corner" --out "$out" > build/demo.log 2>&1 &
run=$!
log="$out/spec/demo/$corner/run.log"
while [ ! -f "$log" ] && kill -0 "$run" 2>/dev/null; do sleep 1; done
if [ -f "$log" ]; then
  tail -n +1 -f --pid="$run" "$log" | grep --line-buffered '^demo: ' || true
fi

# Print what the run found
status=0
wait "$run" || status=$?
grep -E '^(code|cal_cycles|reads_planned|reads_timed|access_ns|errors) = ' "$log" 2>/dev/null || true
tail -n 3 build/demo.log
exit "$status"
