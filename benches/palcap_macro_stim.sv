// PALCAP macro bench logic and stimulus
// Written by scripts/gen_benches.py; edit the script, not this file.

`timescale 1ns / 1ps

module palcap_macro_stim (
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

  // Pins change 300 ps after these statements, the d_cosim output delay.
  initial begin
    pins = 22'b0000000000000000000000;
    done = 1'b0;

    // apply the accesses before reset, at the falling edge ahead of each
    #40 pins = 22'b1100000101010101010101;
    #20 pins = 22'b0000000000000000000000;

    // play the pattern from READY, which rises at a falling edge, at each falling edge
    @(posedge ready);
    pins = 22'b1100001010101010101010;
    @(negedge clk) pins = 22'b1110000101010101010101;
    @(negedge clk) pins = 22'b1101001010101010101010;
    @(negedge clk) pins = 22'b1111000101010101010101;
    @(negedge clk) pins = 22'b1100101010101010101010;
    @(negedge clk) pins = 22'b1110100101010101010101;
    @(negedge clk) pins = 22'b1101101010101010101010;
    @(negedge clk) pins = 22'b1111100101010101010101;
    @(negedge clk) pins = 22'b1100011010101010101010;
    @(negedge clk) pins = 22'b1110010101010101010101;
    @(negedge clk) pins = 22'b1101011010101010101010;
    @(negedge clk) pins = 22'b1111010101010101010101;
    @(negedge clk) pins = 22'b1100111010101010101010;
    @(negedge clk) pins = 22'b1110110101010101010101;
    @(negedge clk) pins = 22'b1101111010101010101010;
    @(negedge clk) pins = 22'b1111110101010101010101;
    @(negedge clk) pins = 22'b1000000000000000000000;
    @(negedge clk) pins = 22'b1010000000000000000000;
    @(negedge clk) pins = 22'b1001000000000000000000;
    @(negedge clk) pins = 22'b1011000000000000000000;
    @(negedge clk) pins = 22'b1000100000000000000000;
    @(negedge clk) pins = 22'b1010100000000000000000;
    @(negedge clk) pins = 22'b1001100000000000000000;
    @(negedge clk) pins = 22'b1011100000000000000000;
    @(negedge clk) pins = 22'b0000000000000000000000;
    @(negedge clk) pins = 22'b1000010000000000000000;
    @(negedge clk) pins = 22'b1010010000000000000000;
    @(negedge clk) pins = 22'b1001010000000000000000;
    @(negedge clk) pins = 22'b1011010000000000000000;
    @(negedge clk) pins = 22'b1000110000000000000000;
    @(negedge clk) pins = 22'b1010110000000000000000;
    @(negedge clk) pins = 22'b1001110000000000000000;
    @(negedge clk) pins = 22'b1011110000000000000000;
    @(negedge clk) pins = 22'b1110001010101010101010;
    @(negedge clk) pins = 22'b1010000000000000000000;
    @(negedge clk) pins = 22'b1100000101010101010101;
    @(negedge clk) pins = 22'b1000000000000000000000;
    @(negedge clk) pins = 22'b1111001010101010101010;
    @(negedge clk) pins = 22'b1011000000000000000000;
    @(negedge clk) pins = 22'b1101000101010101010101;
    @(negedge clk) pins = 22'b1001000000000000000000;
    @(negedge clk) pins = 22'b1110101010101010101010;
    @(negedge clk) pins = 22'b1010100000000000000000;
    @(negedge clk) pins = 22'b1100100101010101010101;
    @(negedge clk) pins = 22'b1000100000000000000000;
    @(negedge clk) pins = 22'b1111101010101010101010;
    @(negedge clk) pins = 22'b1011100000000000000000;
    @(negedge clk) pins = 22'b1101100101010101010101;
    @(negedge clk) pins = 22'b1001100000000000000000;
    @(negedge clk) pins = 22'b1110011010101010101010;
    @(negedge clk) pins = 22'b1010010000000000000000;
    @(negedge clk) pins = 22'b1100010101010101010101;
    @(negedge clk) pins = 22'b1000010000000000000000;
    @(negedge clk) pins = 22'b1111011010101010101010;
    @(negedge clk) pins = 22'b1011010000000000000000;
    @(negedge clk) pins = 22'b1101010101010101010101;
    @(negedge clk) pins = 22'b1001010000000000000000;
    @(negedge clk) pins = 22'b1110111010101010101010;
    @(negedge clk) pins = 22'b1010110000000000000000;
    @(negedge clk) pins = 22'b1100110101010101010101;
    @(negedge clk) pins = 22'b1000110000000000000000;
    @(negedge clk) pins = 22'b1111111010101010101010;
    @(negedge clk) pins = 22'b1011110000000000000000;
    @(negedge clk) pins = 22'b1101110101010101010101;
    @(negedge clk) pins = 22'b1001110000000000000000;
    @(posedge clk) #19 done = 1'b1;
    @(negedge clk) pins = 22'b0000000000000000000000;
  end

endmodule
