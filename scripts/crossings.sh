#!/usr/bin/env bash
# Block benches at the crossing corners
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
config=tests/crossings.toml
out="$root/build/crossings"
jobs=${JOBS:-2}
rm -rf "$out"
mkdir -p "$out"
cd "$root"

# Read the crossing corners of the configuration itself, not of what it includes
corners=$(python3 -c 'import sys, tomllib; [print(c["name"], c["vdd"], c["temp"]) for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]]' "$config") || {
  echo "crossings: cannot read the corners of $config" >&2; exit 1; }

# Run each bench once at each corner
# The corner's supply and temperature go in with --at, because signoff sim lets a
# row's own at replace them (qcrit would run at 85 C at every corner).
# Pick a subset with BENCHES
# The split bench is a whole-macro run of about 5 minutes a corner.
benches=${BENCHES:-"qcrit qcrit_ratio snm:100 offset:30 delay cosim split"}
void=0
while read -r corner vdd temp; do
  for entry in $benches; do
    bench=${entry%%:*}
    samples=()
    [ "$entry" != "$bench" ] && samples=(--samples "${entry#*:}")
    log="$out/$corner.$bench.log"
    echo "crossings: $bench at $corner ($vdd V, $temp C) ${samples[*]}"
    signoff sim "$config" "$bench" --corner "$corner" --at "vdd=$vdd" --at "temp=$temp" "${samples[@]}" \
      -j "$jobs" --out "$out/$corner/$bench" > "$log" 2>&1
    status=$?
    cat "$log"

    # A run counts only if every row it holds was judged, met or missed
    if grep -q "^row .*, not measured" "$log" || ! grep -q "^row " "$log" || { [ $status -ne 0 ] && ! grep -q "^row .*, missed" "$log"; }; then
      echo "crossings: $bench at $corner gave no figure for a row (exit $status)" >&2
      void=$((void + 1))
    fi
  done
done <<< "$corners"

# Print every row's verdict together
echo "crossings: summary, $(grep -h "^row " "$out"/*.log | grep -c ", missed") rows missed"
grep -h "^row " "$out"/*.log
if [ $void -ne 0 ]; then
  echo "crossings: $void bench runs gave no figure" >&2
  exit 1
fi
