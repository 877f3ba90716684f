// palcap_cal testbench

`timescale 1ns / 1ps

module palcap_cal_tb;

  `include "palcap_cal_harness.svh"

  // Watch the outputs for unknowns
  always @(code or cal or ready or fail) begin
    if (watch && outputs_unknown())
      error($sformatf("unknown output code=%b cal=%b ready=%b fail=%b", code, cal, ready, fail));
  end

  initial begin
    #0.001;
    watch = 1'b1;
    forever begin
      if (outputs_unknown())
        error($sformatf("unknown output code=%b cal=%b ready=%b fail=%b", code, cal, ready, fail));
      #0.1;
    end
  end

  // Check that the code only moves while the clock is low
  always @(code) begin
    if (watch && rst_n === 1'b1 && clk !== 1'b0)
      error($sformatf("code changed to %0d while clk is high", code));
  end

  // Check the handshake outputs
  always @(cal or ready or fail) begin
    #0;
    if (watch && cal === 1'b1 && ready !== 1'b0)
      error($sformatf("cal=%b with ready=%b", cal, ready));
    if (watch && rst_n === 1'b0 && cal !== 1'b0)
      error("cal raised while reset is held");
    if (watch && fail === 1'b1 && ready !== 1'b1)
      error("fail raised without ready");
  end

  // Hold reset, then release it in a high phase
  task automatic reset_macro(input int cycles);
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #0.001;
    if (code !== 4'd0 || cal !== 1'b0 || ready !== 1'b0 || fail !== 1'b0)
      error($sformatf("reset gave code=%b cal=%b ready=%b fail=%b", code, cal, ready, fail));
    repeat (cycles) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // Count falling edges from release to ready and check each step
  task automatic calibrate(input int pass, input int lock_code, input bit lock_fail,
                           output int edges);
    pass_code = pass;
    edges = 0;
    while (ready !== 1'b1 && edges < EDGE_LIMIT) begin
      @(negedge clk);
      edges++;
      #1;
      if (ready !== 1'b1) begin
        if (cal !== (edges >= 2))
          error($sformatf("cal=%b after edge %0d", cal, edges));
        if (code !== (edges < 3 ? 4'd0 : 4'(edges - 2)))
          error($sformatf("code %0d after edge %0d", code, edges));
      end
    end

    if (ready !== 1'b1)
      error($sformatf("no lock within %0d edges", EDGE_LIMIT));
    if (code !== 4'(lock_code))
      error($sformatf("locked code %0d, expected %0d", code, lock_code));
    if (fail !== lock_fail)
      error($sformatf("fail=%b, expected %b", fail, lock_fail));
    if (edges != (pass > 15 ? 18 : pass + 3))
      error($sformatf("%0d edges to ready, expected %0d", edges, pass > 15 ? 18 : pass + 3));

    // Check that the lock holds whatever ok does
    repeat (4) begin
      @(negedge clk);
      ok = !ok;
      #1;
      if (ready !== 1'b1 || code !== 4'(lock_code) || fail !== lock_fail)
        error("lock not held");
    end
  endtask

  // Run one calibration from a fresh reset
  task automatic run_case(input string name, input int pass, input int lock_code,
                          input bit lock_fail);
    int edges;
    if (pass > 15) $display("case %s: replica never passes", name);
    else $display("case %s: replica passes from code %0d", name, pass);
    reset_macro(3);
    calibrate(pass, lock_code, lock_fail, edges);
    $display("  locked code %0d, fail %b, %0d falling edges from release to ready",
             code, fail, edges);
    finish_case(name);
  endtask

  initial begin
    int edges;

    // Reset held from time zero
    $display("case reset_from_zero: outputs defined while reset is held");
    #0.002;
    if (code !== 4'd0 || cal !== 1'b0 || ready !== 1'b0 || fail !== 1'b0)
      error($sformatf("reset gave code=%b cal=%b ready=%b fail=%b", code, cal, ready, fail));
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    calibrate(4, 5, 1'b0, edges);
    finish_case("reset_from_zero");

    run_case("pass_at_0", 0, 1, 1'b0);
    run_case("pass_at_5", 5, 6, 1'b0);
    run_case("pass_at_7", 7, 8, 1'b0);
    run_case("pass_at_15", 15, 15, 1'b1);
    run_case("never_pass", NEVER, 15, 1'b1);

    // Relock after a second reset
    $display("case relock: lock at 3, reset, then pass from code 9");
    reset_macro(3);
    calibrate(3, 4, 1'b0, edges);
    reset_macro(2);
    calibrate(9, 10, 1'b0, edges);
    $display("  relocked code %0d after %0d edges", code, edges);
    finish_case("relock");

    // Reset in the middle of a calibration, asserted in the low phase
    $display("case reset_mid_calibration: reset at code 6, then pass from code 2");
    reset_macro(3);
    pass_code = NEVER;
    repeat (8) @(negedge clk);
    #(PERIOD / 4);
    if (code !== 4'd6)
      error($sformatf("code %0d before the reset, expected 6", code));
    rst_n = 1'b0;
    #0.001;
    if (code !== 4'd0 || cal !== 1'b0 || ready !== 1'b0)
      error("reset in the low phase did not clear the outputs");
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    calibrate(2, 3, 1'b0, edges);
    finish_case("reset_mid_calibration");

    // A fail is cleared by the next reset
    $display("case fail_cleared: fail, then reset and pass from code 1");
    reset_macro(3);
    calibrate(NEVER, 15, 1'b1, edges);
    reset_macro(3);
    calibrate(1, 2, 1'b0, edges);
    finish_case("fail_cleared");

    if (failed != 0) $fatal(1, "%0d cases failed", failed);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
