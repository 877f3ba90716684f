#!/usr/bin/env bash
# Capacitor connection comparison
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/capcompare"
rm -rf "$out"
mkdir -p "$out"

# Run the product cell, plates across q and qb
echo "capcompare: plates across q and qb"
(cd "$root" && signoff sim signoff/palcap.toml qcrit qcrit_ratio --corner tt --out "$out/across") | tee "$out/across.log"

# Run a copy whose plates go to VSS
echo "capcompare: plates to VSS"
copy="$out/rail"
mkdir -p "$copy"
(cd "$root" && tar --exclude=./build --exclude=./.git -cf - .) | (cd "$copy" && tar -xf -)
cp "$root/tests/cases/palcap_cell_rail.spice" "$copy/cells/palcap_cell.spice"
(cd "$copy" && signoff sim signoff/palcap.toml qcrit qcrit_ratio --corner tt --out "$out/rail_runs") | tee "$out/rail.log"

grep -h "qcrit" "$out/across.log" "$out/rail.log"
