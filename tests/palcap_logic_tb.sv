// PALCAP logic testbench

`timescale 1ns / 1ps

module palcap_logic_tb;

  localparam real PERIOD = 20.0;
  localparam int NEVER = 16;
  localparam int EDGE_LIMIT = 40;
  localparam int SHOWN = 5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'd0;
  logic [15:0] q;
  logic        ready, fail;
  logic [3:0]  code;
  logic        strike = 1'b0;
  logic [3:0]  strike_word = 4'd0;
  logic [3:0]  strike_bit = 4'd0;
  real         strike_fc = 0.0;

  string       case_name = "";
  int          passed = 0;
  int          failed = 0;
  int          errors = 0;
  int          unknowns = 0;
  bit          watch = 1'b0;
  bit          q_armed = 1'b0;
  int          q_watched = 0;
  int          writes_refused = 0;
  real         file_offset_ns;
  real         file_skew_mv;
  logic [15:0] expected [16];
  logic [3:0]  locked_code;
  logic        locked_fail;

  // Writes attempted while CAL is high
  bit          hammer = 1'b0;
  logic [3:0]  hammer_word = 4'd0;
  logic [15:0] hammer_data = 16'd0;

  palcap_model dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .A(a), .D(d), .Q(q),
    .READY(ready), .FAIL(fail), .CODE(code),
    .STRIKE(strike), .STRIKE_WORD(strike_word), .STRIKE_BIT(strike_bit), .STRIKE_FC(strike_fc)
  );

  // Run the clock at 50 MHz, high phase is the access
  always #(PERIOD / 2) clk = !clk;

  // Record an error of the open case
  task automatic error(input string message);
    errors++;
    if (errors <= SHOWN) $display("  mismatch at %0.3f ns: %s", $realtime, message);
  endtask

  // Open and close a case
  task automatic open_case(input string name, input string what);
    case_name = name;
    errors = 0;
    $display("case %s: %s", name, what);
  endtask

  task automatic close_case();
    if (errors == 0) begin
      passed++;
      $display("PASS %s", case_name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", case_name, errors);
    end
    errors = 0;
  endtask

  // Watch for unknown outputs
  // Q is watched only after a word written since power-up has been read
  // back after READY, and until the next reset. Before the lock a read at a
  // low code can end before the sense nodes split, and the model then gives
  // an unknown word on purpose.
  function automatic bit outputs_unknown();
    return (^{code, ready, fail, dut.cal}) === 1'bx || (q_armed && (^q) === 1'bx);
  endfunction

  task automatic record_unknown();
    unknowns++;
    if (unknowns <= SHOWN)
      $display("  unknown output at %0.3f ns in %s: code=%b ready=%b fail=%b cal=%b q=%h",
               $realtime, case_name, code, ready, fail, dut.cal, q);
  endtask

  always @(code or ready or fail or dut.cal or q)
    if (watch && outputs_unknown()) record_unknown();

  initial begin
    #1;
    watch = 1'b1;
    forever begin
      if (outputs_unknown()) record_unknown();
      #0.1;
    end
  end

  // Check that CODE and READY move only while CLK is low
  always @(code)
    if (watch && rst_n === 1'b1 && clk !== 1'b0)
      error($sformatf("code changed to %0d while clk is high", code));

  always @(posedge ready)
    if (watch && clk !== 1'b0) error("ready rose while clk is high");

  // Check the handshake outputs
  always @(dut.cal or ready or fail or rst_n) begin
    #0;
    if (watch && dut.cal === 1'b1 && ready !== 1'b0) error("cal high with ready");
    if (watch && rst_n === 1'b0 && dut.cal !== 1'b0) error("cal high while reset is held");
    if (watch && fail === 1'b1 && ready !== 1'b1) error("fail without ready");
  end

  // Count writes asked for while CAL is high
  always @(posedge clk)
    if (en === 1'b1 && we === 1'b1 && dut.cal === 1'b1) writes_refused++;

  // Give the replica split at a code
  function automatic real split_at(input int at_code);
    return dut.sense_split_mv(dut.sae_ns(at_code));
  endfunction

  // Find the first code at which the replica passes
  function automatic int first_pass();
    for (int at_code = 0; at_code < 16; at_code++)
      if (dut.replica_passes(at_code)) return at_code;
    return NEVER;
  endfunction

  // Name a pass for the log
  function automatic string pass_text(input int pass);
    if (pass > 15) return "never";
    return $sformatf("%0d", pass);
  endfunction

  // Place the replica's first pass
  // The delay offset is moved so that the sense nodes have split by half a
  // step at code 0, and the skew goes halfway between the splits of the
  // codes either side of the pass. Every code then resolves a read.
  task automatic place_pass(input int pass);
    dut.delay_offset_ns = dut.wordline_ns + dut.sense_lag_ns - dut.dly_sae_ns + 0.5 * dut.delay_step_ns;
    if (pass == 0) dut.skew_mv = 0.5 * split_at(0);
    else if (pass > 15) dut.skew_mv = 2.0 * split_at(15) - split_at(14);
    else dut.skew_mv = 0.5 * (split_at(pass - 1) + split_at(pass));
    if (first_pass() != pass)
      error($sformatf("placement gave a first pass at %s, wanted %s", pass_text(first_pass()), pass_text(pass)));
  endtask

  // Put back the parameter file's timing and skew
  task automatic restore_parameters();
    dut.delay_offset_ns = file_offset_ns;
    dut.skew_mv = file_skew_mv;
  endtask

  // Make the data for a word
  function automatic logic [15:0] pattern(input logic [3:0] word, input logic [3:0] salt);
    return {word, salt, ~word, salt ^ 4'hA};
  endfunction

  // Check that the outputs are cleared
  task automatic check_cleared(input string when);
    if (code !== 4'd0 || ready !== 1'b0 || fail !== 1'b0 || dut.cal !== 1'b0)
      error($sformatf("%s gave code=%b ready=%b fail=%b cal=%b", when, code, ready, fail, dut.cal));
  endtask

  // Assert reset where the bench stands
  task automatic assert_reset();
    q_armed = 1'b0;
    rst_n = 1'b0;
    #0.001;
    check_cleared("reset");
  endtask

  // Assert reset in the next high phase
  task automatic assert_reset_high();
    @(posedge clk);
    #(PERIOD / 4);
    assert_reset();
  endtask

  // Hold reset for some rising edges, then release it in a high phase
  task automatic release_reset(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1;
      check_cleared("reset held");
    end
    #(PERIOD / 4 - 1.0);
    rst_n = 1'b1;
  endtask

  // Release reset in the next low phase
  task automatic release_reset_low(input int cycles);
    repeat (cycles) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 4);
    check_cleared("reset held");
    rst_n = 1'b1;
  endtask

  // Write a word at the next rising edge
  task automatic write_word(input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    en = 1'b1;
    we = 1'b1;
    a = word;
    d = data;
    @(posedge clk);
    #1;
    en = 1'b0;
    we = 1'b0;
    if (dut.cal !== 1'b1) expected[word] = data;
  endtask

  // Read a word at the next rising edge and compare
  task automatic read_word(input logic [3:0] word);
    @(negedge clk);
    en = 1'b1;
    we = 1'b0;
    a = word;
    @(posedge clk);
    #1;
    en = 1'b0;
    #(PERIOD / 2 - 2.0);
    if (q !== expected[word])
      error($sformatf("word %0d read %h, expected %h", word, q, expected[word]));
    else if (ready === 1'b1 && (^q) !== 1'bx) begin
      q_armed = 1'b1;
      q_watched++;
    end
  endtask

  // Check that the lock taken at READY holds
  task automatic check_locked();
    if (ready !== 1'b1 || code !== locked_code || fail !== locked_fail || dut.cal !== 1'b0)
      error($sformatf("lock of code %0d moved: ready=%b code=%0d fail=%b cal=%b",
                      locked_code, ready, code, fail, dut.cal));
  endtask

  // Follow a calibration from the release to READY
  // The first falling edge after the release is edge 1. CAL rises at edge 2,
  // the code steps from edge 3, and a first pass at code p raises READY at
  // edge p + 3 with the code at p + 1. No pass locks 15 with FAIL at edge 18.
  task automatic calibrate(input int pass);
    int lock, edges, lock_edge;
    bit lock_fail;
    lock = pass >= 15 ? 15 : pass + 1;
    lock_fail = pass >= 15;
    lock_edge = (pass >= 15 ? 15 : pass) + 3;
    edges = 0;
    while (ready !== 1'b1 && edges < EDGE_LIMIT) begin
      @(negedge clk);
      edges++;
      #1;
      if (ready !== 1'b1) begin
        if (dut.cal !== (edges >= 2))
          error($sformatf("cal=%b after edge %0d", dut.cal, edges));
        if (code !== (edges < 3 ? 4'd0 : 4'(edges - 2)))
          error($sformatf("code %0d after edge %0d", code, edges));
        if (fail !== 1'b0)
          error($sformatf("fail=%b before ready", fail));
        if (hammer && edges >= 3 && q !== expected[hammer_word])
          error($sformatf("forced read gave %h after edge %0d, expected %h", q, edges, expected[hammer_word]));

        // Ask for a write of the hammered word from the edge that raises CAL
        if (hammer && edges >= 2) begin
          en = 1'b1;
          we = 1'b1;
          a = hammer_word;
          d = hammer_data;
        end
      end
    end
    en = 1'b0;
    we = 1'b0;
    hammer = 1'b0;
    locked_code = code;
    locked_fail = fail;

    // Check the lock against the plan and the model's own equation
    $display("  first pass %s, locked code %0d, FAIL %b, READY at falling edge %0d after release",
             pass_text(pass), code, fail, edges);
    if (ready !== 1'b1)
      error($sformatf("no READY within %0d edges", EDGE_LIMIT));
    if (code !== 4'(lock))
      error($sformatf("locked code %0d, expected %0d", code, lock));
    if (fail !== lock_fail)
      error($sformatf("fail=%b, expected %b", fail, lock_fail));
    if (edges != lock_edge)
      error($sformatf("READY at edge %0d, expected %0d", edges, lock_edge));
    if (code !== 4'(dut.lock_code()) || fail !== dut.lock_fails())
      error($sformatf("locked code %0d, the model's equation gives %0d", code, dut.lock_code()));
    if (dut.cal !== 1'b0)
      error("cal still high at READY");

    // Check that the lock holds
    repeat (3) begin
      @(negedge clk);
      #1;
      check_locked();
    end
  endtask

  // Write and read back after the lock
  task automatic access_after_lock(input logic [3:0] word, input logic [3:0] salt);
    write_word(word, pattern(word, salt));
    read_word(word);
    read_word(word + 4'd5);
    check_locked();
  endtask

  // One calibration from a fresh reset
  task automatic run_pass(input int pass);
    if (pass > 15) open_case("never_pass", "replica never passes");
    else open_case($sformatf("pass_at_%0d", pass), $sformatf("replica passes first at code %0d", pass));
    assert_reset_high();
    place_pass(pass);
    release_reset(3);
    calibrate(pass);
    access_after_lock(4'(pass), 4'd2);
    close_case();
  endtask

  // Reset in the middle of a calibration, then calibrate afresh
  task automatic reset_mid_calibration(input int at_code, input bit high_phase, input int pass);
    string phase;
    phase = "low";
    if (high_phase) phase = "high";
    open_case($sformatf("reset_mid_calibration_at_%0d", at_code),
              $sformatf("reset in the %s phase at code %0d, then a first pass at %0d", phase, at_code, pass));
    assert_reset_high();
    place_pass(NEVER);
    release_reset(2);
    repeat (at_code + 2) @(negedge clk);
    if (high_phase) @(posedge clk);
    #(PERIOD / 4);
    if (code !== 4'(at_code) || dut.cal !== 1'b1 || ready !== 1'b0)
      error($sformatf("before the reset code=%0d cal=%b ready=%b, expected code %0d in calibration",
                      code, dut.cal, ready, at_code));
    assert_reset();
    place_pass(pass);
    release_reset(2);
    calibrate(pass);
    access_after_lock(4'(at_code), 4'd3);
    close_case();
  endtask

  initial begin
    int pass;

    // Keep the parameter file's values
    #0.5;
    file_offset_ns = dut.delay_offset_ns;
    file_skew_mv = dut.skew_mv;
    for (int word = 0; word < 16; word++) expected[word] = 16'bx;

    // Reset held from time zero, with the parameter file's timing
    pass = first_pass();
    open_case("reset_from_zero",
              $sformatf("reset held from time zero, parameter file's first pass at %s", pass_text(pass)));
    #0.5;
    check_cleared("reset from time zero");
    release_reset(3);
    calibrate(pass);
    close_case();

    // Fill the memory and read it back
    open_case("write_read_after_lock", "write every word, read it back, then overwrite and read each at once");
    for (int word = 0; word < 16; word++) write_word(4'(word), pattern(4'(word), 4'd0));
    for (int word = 0; word < 16; word++) read_word(4'(word));
    for (int word = 15; word >= 0; word--) begin
      write_word(4'(word), pattern(4'(word), 4'd1));
      read_word(4'(word));
    end
    check_locked();
    close_case();

    // Margin step with the parameter file's timing
    // Only the skew is moved here, so the pass is placed at a code whose
    // sense nodes have split at the file's timing.
    open_case("margin_step", "file timing, skew placed for a first pass at code 12, lock one code past it");
    assert_reset_high();
    restore_parameters();
    dut.skew_mv = 0.5 * (split_at(11) + split_at(12));
    if (first_pass() != 12) error($sformatf("placement gave a first pass at %s", pass_text(first_pass())));
    release_reset(3);
    calibrate(12);
    if (code === 4'(first_pass()))
      error("locked at the first passing code, no margin step");
    if (!(dut.replica_passes(int'(code) - 1) && !dut.replica_passes(int'(code) - 2)))
      error($sformatf("code %0d is not one step past the first pass", code));
    access_after_lock(4'd12, 4'd4);
    close_case();

    // First pass at every code, and never
    for (int at_code = 0; at_code < 16; at_code++) run_pass(at_code);
    run_pass(NEVER);

    // Release in a low phase
    open_case("release_in_low_phase", "reset released in a low phase, first pass at 4");
    assert_reset_high();
    place_pass(4);
    release_reset_low(2);
    calibrate(4);
    access_after_lock(4'd4, 4'd5);
    close_case();

    // Reset again right after the release
    open_case("reset_after_release", "reset asserted 1 ns after its release, then a first pass at 3");
    assert_reset_high();
    place_pass(NEVER);
    release_reset(2);
    #1;
    assert_reset();
    repeat (2) begin
      @(negedge clk);
      #1;
      check_cleared("reset held after a short release");
    end
    place_pass(3);
    release_reset(2);
    calibrate(3);
    access_after_lock(4'd3, 4'd6);
    close_case();

    // Reset again while the release is being synchronised
    open_case("reset_in_synchroniser", "reset asserted after the first falling edge of a release, then a first pass at 8");
    assert_reset_high();
    place_pass(NEVER);
    release_reset(2);
    @(negedge clk);
    #(PERIOD / 4);
    if (dut.cal !== 1'b0) error("cal high after one edge of the release");
    assert_reset();
    place_pass(8);
    release_reset(2);
    calibrate(8);
    access_after_lock(4'd8, 4'd7);
    close_case();

    // Reset in the middle of calibration at several codes
    reset_mid_calibration(0, 1'b0, 7);
    reset_mid_calibration(4, 1'b1, 2);
    reset_mid_calibration(9, 1'b0, 12);
    reset_mid_calibration(14, 1'b1, 0);

    // Reset on the lock edge
    // The reset lands in the same time step as the falling edge that raises
    // READY, so the flops and the reset race. Either order must leave the
    // outputs cleared.
    open_case("reset_at_lock_edge", "first pass at 5, reset on the edge that locks, then a first pass at 10");
    assert_reset_high();
    place_pass(5);
    release_reset(2);
    repeat (5 + 2) @(negedge clk);
    #1;
    if (code !== 4'd5 || ready !== 1'b0)
      error($sformatf("code %0d and ready=%b one edge before the lock, expected 5 and 0", code, ready));
    @(negedge clk);
    rst_n = 1'b0;
    q_armed = 1'b0;
    #0.001;
    check_cleared("reset on the lock edge");
    #(PERIOD / 4);
    check_cleared("reset after the lock edge");
    place_pass(10);
    release_reset(2);
    calibrate(10);
    access_after_lock(4'd10, 4'd8);
    close_case();

    // Reset after a lock
    open_case("reset_after_lock", "lock with a first pass at 2, reset in a low phase, then a first pass at 11");
    assert_reset_high();
    place_pass(2);
    release_reset(3);
    calibrate(2);
    access_after_lock(4'd2, 4'd9);
    repeat (5) @(negedge clk);
    #(PERIOD / 4);
    assert_reset();
    place_pass(11);
    release_reset(3);
    calibrate(11);
    access_after_lock(4'd11, 4'd9);
    close_case();

    // Reset after a failed calibration
    open_case("reset_after_fail", "no pass and FAIL, reset, then a first pass at 1");
    assert_reset_high();
    place_pass(NEVER);
    release_reset(3);
    calibrate(NEVER);
    access_after_lock(4'd15, 4'd10);
    assert_reset_high();
    place_pass(1);
    release_reset(3);
    calibrate(1);
    access_after_lock(4'd1, 4'd10);
    close_case();

    // Forced reads during calibration
    open_case("write_during_calibration", "writes asked for while CAL is high leave the word unchanged");
    assert_reset_high();
    place_pass(6);
    release_reset(3);
    hammer = 1'b1;
    hammer_word = 4'd9;
    hammer_data = ~expected[9];
    writes_refused = 0;
    calibrate(6);
    $display("  %0d writes asked for while CAL was high", writes_refused);
    if (writes_refused == 0) error("no write was asked for while CAL was high");
    if (dut.memory[9] !== expected[9])
      error($sformatf("word 9 holds %h after calibration, expected %h", dut.memory[9], expected[9]));
    read_word(4'd9);
    close_case();

    // Reset while accesses run after READY
    open_case("reset_during_accesses", "reset in the high phase of a write after READY, plain accesses under reset, then a first pass at 4");
    assert_reset_high();
    place_pass(7);
    release_reset(3);
    calibrate(7);
    write_word(4'd3, pattern(4'd3, 4'd11));
    read_word(4'd3);
    @(negedge clk);
    en = 1'b1;
    we = 1'b1;
    a = 4'd4;
    d = pattern(4'd4, 4'd11);
    @(posedge clk);
    #2;
    expected[4] = d;
    assert_reset();
    @(posedge clk);
    #1;
    en = 1'b0;
    we = 1'b0;
    write_word(4'd5, pattern(4'd5, 4'd11));
    read_word(4'd5);
    read_word(4'd4);
    check_cleared("accesses under reset");
    place_pass(4);
    release_reset(1);
    hammer = 1'b1;
    hammer_word = 4'd5;
    hammer_data = ~expected[5];
    calibrate(4);
    for (int word = 3; word <= 5; word++) read_word(4'(word));
    access_after_lock(4'd6, 4'd11);
    close_case();

    // Unknown outputs over the whole run
    open_case("no_unknown_outputs", "CODE, READY, FAIL and CAL from 1 ns, Q after a written word is read, over every case above");
    errors = unknowns;
    $display("  %0d unknown output events, Q watched from %0d reads", unknowns, q_watched);
    if (q_watched == 0) error("Q was never watched");
    close_case();

    $display("failures = %0d", failed);
    $finish;
  end

endmodule
