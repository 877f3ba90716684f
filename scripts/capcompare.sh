#!/usr/bin/env bash
# Capacitor connection comparison
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/capcompare"
rm -rf "$out"
mkdir -p "$out"

# Run the product cell, plates across q and qb
# Both runs take the schematics, because the configuration otherwise simulates the
# drawn cell's extraction, whose straps are crossed in either copy.
echo "capcompare: plates across q and qb"
(cd "$root" && signoff sim signoff/palcap.toml qcrit qcrit_ratio --corner tt --schematic --out "$out/across") | tee "$out/across.log"

# Run a copy whose plates go to VSS
echo "capcompare: plates to VSS"
copy="$out/rail"
mkdir -p "$copy"
(cd "$root" && tar --exclude=./build --exclude=./.git -cf - .) | (cd "$copy" && tar -xf -)
cp "$root/tests/cases/palcap_cell_rail.spice" "$copy/cells/palcap_cell.spice"
# The rail copy is expected to miss qcrit_ratio, so only its printed figures are required.
(cd "$copy" && signoff sim signoff/palcap.toml qcrit qcrit_ratio --corner tt --schematic --out "$out/rail_runs") | tee "$out/rail.log" || true

# Report both, and fail if either run printed no figure
for log in "$out/across.log" "$out/rail.log"; do
  grep -q "qcrit_fc=" "$log" && grep -q "ratio=" "$log" || { echo "capcompare: no figures in $log" >&2; exit 1; }
done
grep -h "qcrit_fc=\|ratio=" "$out/across.log" "$out/rail.log"
