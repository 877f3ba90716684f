#!/usr/bin/env bash
# Build the calibration logic for d_cosim
set -euo pipefail
trap 'echo "build_rtl: FAILED at line $LINENO" >&2' ERR

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/rtl"
ngspice_lib=${NGSPICE_LIB:-/usr/local/lib/ngspice}

fail() {
  echo "build_rtl: $*" >&2
  exit 1
}

# Check the tools
command -v iverilog >/dev/null || fail "iverilog not found"
for file in ivlng.so ivlng.vpi; do
  [ -f "$ngspice_lib/$file" ] || fail "$ngspice_lib/$file not found (ngspice built without Icarus support)"
done

# Start from an empty folder
echo "build_rtl: cleaning $out"
rm -rf "$out"
mkdir -p "$out"

# Write the co-simulation wrapper
# ivlng maps the d_cosim pins to the top module's ports in declaration
# order, most significant bit first, so out[6] is CODE0 and out[0] is FAIL.
cat > "$out/palcap_cal_cosim.sv" <<'SV'
`timescale 1ns / 1ps

module palcap_cal_cosim (
  input  logic [2:0] in,
  output logic [6:0] out
);

  logic [3:0] code;
  logic       cal, ready, fail;

  palcap_cal core (
    .clk(in[2]), .rst_n(in[1]), .ok(in[0]),
    .code(code), .cal(cal), .ready(ready), .fail(fail)
  );

  assign out = {code[0], code[1], code[2], code[3], cal, ready, fail};

endmodule
SV

# Compile for Icarus
echo "build_rtl: compiling $out/palcap_cal.vvp"
iverilog -g2012 -Wall -s palcap_cal_cosim -o "$out/palcap_cal.vvp" \
  "$root/rtl/palcap_cal.sv" "$out/palcap_cal_cosim.sv" 2>&1 | tee "$out/iverilog.log"
[ -s "$out/palcap_cal.vvp" ] || fail "no $out/palcap_cal.vvp"
if grep -qi "warning\|error" "$out/iverilog.log"; then
  fail "iverilog reported problems, see $out/iverilog.log"
fi

# Compile the bench stimuli
for source in "$root"/benches/palcap_*_stim.sv; do
  name=$(basename "$source" .sv)
  echo "build_rtl: compiling $out/$name.vvp"
  iverilog -g2012 -Wall -s "$name" -o "$out/$name.vvp" "$root/rtl/palcap_cal.sv" "$source" 2>&1 | tee "$out/$name.log"
  [ -s "$out/$name.vvp" ] || fail "no $out/$name.vvp"
  if grep -qi "warning\|error" "$out/$name.log"; then
    fail "iverilog reported problems, see $out/$name.log"
  fi
done

echo "build_rtl: done"
