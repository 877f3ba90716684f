// PALCAP demo bench logic and stimulus
// Written by scripts/gen_benches.py; edit the script, not this file.

`timescale 1ns / 1ps

module palcap_demo_stim (
  input  logic [2:0] in,
  output logic [29:0] out
);

  logic       clk;
  logic [3:0] code;
  logic       cal, ready, fail, done;
  logic [21:0] pins;

  assign clk = in[2];

  palcap_cal core (
    .clk(in[2]), .rst_n(in[1]), .ok(in[0]),
    .code(code), .cal(cal), .ready(ready), .fail(fail)
  );

  assign out = {code[0], code[1], code[2], code[3], cal, ready, fail, pins, done};

  // report each calibration read as the run goes
  always @(negedge clk)
    if (cal) begin
      $display("demo: %0.1f ns, calibration read at code %0d, replica %0d", $realtime, {code[3], code[2], code[1], code[0]}, in[0]);
      $fflush;
    end

  // Pins change 300 ps after these statements, the d_cosim output delay.
  initial begin
    pins = 22'b0000000000000000000000;
    done = 1'b0;

    // apply the accesses before reset, at the falling edge ahead of each
    #40 pins = 22'b1100000101010101010101;
    #20 pins = 22'b0000000000000000000000;

    // play the pattern from READY, which rises at a falling edge, at each falling edge
    @(posedge ready);
    $display("demo: READY at %0.1f ns, code %0d, fail %0d", $realtime, {code[3], code[2], code[1], code[0]}, fail);
    $fflush;
    pins = 22'b1100001010101010101010;
    $display("demo: %0.1f ns, write word 0, data 5555", $realtime);
    $fflush;
    @(negedge clk) pins = 22'b1110000101010101010101;
    $display("demo: %0.1f ns, write word 1, data AAAA", $realtime);
    $fflush;
    @(negedge clk) pins = 22'b1000000000000000000000;
    $display("demo: %0.1f ns, read word 0, data 5555", $realtime);
    $fflush;
    @(negedge clk) pins = 22'b1010000000000000000000;
    $display("demo: %0.1f ns, read word 1, data AAAA", $realtime);
    $fflush;
    @(posedge clk) #19 done = 1'b1;
    @(negedge clk) pins = 22'b0000000000000000000000;
  end

endmodule
