// PALCAP sense-enable calibration

`timescale 1ns / 1ps

module palcap_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ok,
  output logic [3:0] code,
  output logic       cal,
  output logic       ready,
  output logic       fail
);

  logic [1:0] reset_sync;
  logic       run;
  logic [3:0] code_q;
  logic       ready_q;
  logic       fail_q;

  // Synchronise the reset release
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // Step the code until the replica passes
  // No sample is skipped. The state machine leaves reset just after the edge
  // that raises run, so its first sample, one edge later, is the read that
  // cal forced and that ran with code 0 for the whole cycle.
  // A first pass at code p raises ready at the (p + 3)th falling edge after
  // reset release, counting that edge, or at the 18th when no code passes.
  always_ff @(negedge clk or negedge run) begin
    if (!run) begin
      code_q  <= 4'd0;
      ready_q <= 1'b0;
      fail_q  <= 1'b0;
    end else if (!ready_q) begin
      if (code_q != 4'd15) code_q <= code_q + 4'd1;
      if (ok || code_q == 4'd15) begin
        ready_q <= 1'b1;
        fail_q  <= code_q == 4'd15;
      end
    end
  end

  // Drive the outputs
  // Gating with rst_n keeps them defined while reset is held from time zero,
  // where a level gives the flops no edge to reset on in simulation.
  // CAL stays low until the synchronised release, so the macro takes plain
  // reads and writes while reset is held, and the first forced read is the
  // one that the state machine samples first.
  assign code  = code_q & {4{rst_n}};
  assign ready = ready_q & rst_n;
  assign fail  = fail_q & rst_n;
  assign cal   = run & !ready_q & rst_n;

endmodule
