// palcap_cal reset test

`timescale 1ns / 1ps

module palcap_cal_reset_tb;

  `include "palcap_cal_harness.svh"

  // The netlist's registers switch 1 ns after their edge (UNIT_DELAY), so
  // checks wait 2 ns after a falling edge.
  localparam real SETTLE = 2.0;

  int unknowns = 0;

  task automatic unknown_seen();
    unknowns++;
    error($sformatf("unknown output code=%b cal=%b ready=%b fail=%b", code, cal, ready, fail));
  endtask

  // Watch the outputs from 1 ns on, at every change and every 0.1 ns
  always @(code or cal or ready or fail) begin
    if (watch && outputs_unknown()) unknown_seen();
  end

  initial begin
    #1;
    watch = 1'b1;
    forever begin
      if (outputs_unknown()) unknown_seen();
      #0.1;
    end
  end

  // Give up on a hung run
  initial begin
    #(PERIOD * 2000);
    $display("FAIL watchdog: the test did not finish");
    $fatal(1, "watchdog");
  end

  // Check that every output is cleared
  task automatic check_cleared(input string where);
    if (code !== 4'd0 || cal !== 1'b0 || ready !== 1'b0 || fail !== 1'b0)
      error($sformatf("%s: code=%b cal=%b ready=%b fail=%b", where, code, cal, ready, fail));
  endtask

  // Assert reset now and check the outputs at once and at the next edges
  task automatic assert_reset(input string where);
    rst_n = 1'b0;
    #0.1;
    check_cleared($sformatf("%s, just after reset", where));
    repeat (2) begin
      @(negedge clk);
      #(SETTLE);
      check_cleared($sformatf("%s, reset held", where));
    end
  endtask

  // Release reset in a high phase
  task automatic release_reset();
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  // Count falling edges from release to ready, checking each step and the lock
  task automatic calibrate(input int pass);
    int edges = 0;
    int lock_code = pass > 14 ? 15 : pass + 1;
    bit lock_fail = pass > 14;
    pass_code = pass;
    while (ready !== 1'b1 && edges < EDGE_LIMIT) begin
      @(negedge clk);
      edges++;
      #(SETTLE);
      if (ready !== 1'b1) begin
        if (cal !== (edges >= 2))
          error($sformatf("cal=%b after edge %0d", cal, edges));
        if (code !== (edges < 3 ? 4'd0 : 4'(edges - 2)))
          error($sformatf("code %0d after edge %0d", code, edges));
      end
    end
    if (ready !== 1'b1)
      error($sformatf("no lock within %0d edges", EDGE_LIMIT));
    if (code !== 4'(lock_code) || fail !== lock_fail || cal !== 1'b0)
      error($sformatf("locked code=%0d fail=%b cal=%b, expected code %0d fail %b",
                      code, fail, cal, lock_code, lock_fail));
    if (edges != (pass > 15 ? 18 : pass + 3))
      error($sformatf("%0d edges to ready, expected %0d", edges, pass > 15 ? 18 : pass + 3));
    $display("  locked code %0d, fail %b, %0d falling edges from release to ready", code, fail, edges);
  endtask

  // Wait for the falling edge that leaves the given code, in the low phase after it
  task automatic run_to_code(input int target);
    int edges = 0;
    while (code !== 4'(target) && edges < EDGE_LIMIT) begin
      @(negedge clk);
      edges++;
      #(SETTLE);
    end
    if (code !== 4'(target)) error($sformatf("code %0d never reached", target));
  endtask

  initial begin

    // Hold reset from time zero over several edges
    $display("case held_from_zero: reset held from time zero, then a lock at code 6");
    #1;
    check_cleared("at 1 ns");
    repeat (4) begin
      @(negedge clk);
      #(SETTLE);
      check_cleared("reset held from time zero");
      @(posedge clk);
      #(PERIOD / 4);
      check_cleared("reset held from time zero, high phase");
    end
    release_reset();
    calibrate(5);
    finish_case("held_from_zero");

    // Reset at lock, just after the edge that raised ready
    $display("case at_lock: reset at the lock edge, then a lock at code 4");
    assert_reset("at lock");
    release_reset();
    calibrate(3);
    finish_case("at_lock");

    // Reset right after release, with the synchroniser part way
    $display("case after_release: reset after the first and the second edge, then a lock at code 2");
    assert_reset("before release");
    release_reset();
    @(negedge clk);
    #(SETTLE);
    check_cleared("one edge after release");
    assert_reset("one edge after release");
    release_reset();
    repeat (2) @(negedge clk);
    #(SETTLE);
    if (cal !== 1'b1 || code !== 4'd0)
      error($sformatf("two edges after release cal=%b code=%0d", cal, code));
    assert_reset("two edges after release");
    release_reset();
    calibrate(1);
    finish_case("after_release");

    // Reset during calibration, in the high phase of a forced read
    $display("case during_calibration: reset at code 4 in a read, then a lock at code 10");
    assert_reset("before calibration");
    release_reset();
    pass_code = NEVER;
    run_to_code(4);
    @(posedge clk);
    #(SENSE_DELAY / 2);
    assert_reset("during calibration");
    release_reset();
    calibrate(9);
    finish_case("during_calibration");

    // Short reset pulse in the middle of a lock, between two edges
    $display("case mid_lock: 3 ns reset pulse in a locked high phase, then a lock at code 8");
    repeat (3) @(negedge clk);
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #0.1;
    check_cleared("pulse in a lock");
    #2.9;
    rst_n = 1'b1;
    #0.1;
    if (ready !== 1'b0 || cal !== 1'b0)
      error($sformatf("after the pulse ready=%b cal=%b", ready, cal));
    calibrate(7);
    finish_case("mid_lock");

    // Reset after a fail
    $display("case after_fail: no code passes, reset, then a lock at code 1");
    assert_reset("before the fail");
    release_reset();
    calibrate(NEVER);
    repeat (2) @(negedge clk);
    #(PERIOD / 4);
    assert_reset("after fail");
    release_reset();
    calibrate(0);
    finish_case("after_fail");

    $display("unknown outputs seen: %0d", unknowns);
    if (failed != 0) $fatal(1, "%0d cases failed", failed);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
