#!/usr/bin/env bash
# Model sweep over process, supply and temperature
set -euo pipefail
trap 'echo "sweep: FAILED at line $LINENO" >&2' ERR

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/sweep}
jobs=${JOBS:-4}
corners=sweep_tt,sweep_ss,sweep_ff,sweep_sf,sweep_fs
supplies=1.45,1.8,1.95
temps=-40,27,85

cd "$root"

# Run the model bench at every point
# Each point runs its own block decks, so nothing is read from another run. A point
# that fails is listed in the table, so signoff's verdict does not stop the sweep.
echo "sweep: model bench at $corners, VDD $supplies V, $temps C, $jobs jobs"
status=0
signoff sim tests/sweep.toml model_blocks --corner "$corners" --at "vdd=$supplies" --at "temp=$temps" \
  -j "$jobs" --out "$out" > "$out.log" 2>&1 || status=$?
echo "sweep: signoff sim ended with status $status, log in $out.log"

# Write the table
python3 scripts/sweep_table.py "$out" > "$out/sweep.md"
echo "sweep: table in $out/sweep.md"
cat "$out/sweep.md"
