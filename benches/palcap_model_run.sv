// PALCAP model run

`timescale 1ns / 1ps

module palcap_model_run;

  localparam real PERIOD = 20.0;
  localparam int LOCK_CYCLES_MAX = 40;
  localparam logic [15:0] EVEN = 16'h5555;
  localparam logic [15:0] ODD = 16'hAAAA;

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

  int  errors = 0;
  int  upset_errors = 0;
  int  cal_cycles = 0;
  real access = 0.0;
  real edge_time = 0.0;
  real first_upset;

  palcap_model dut (
    .CLK(clk), .RST_N(rst_n), .EN(en), .WE(we), .A(a), .D(d), .Q(q),
    .READY(ready), .FAIL(fail), .CODE(code),
    .STRIKE(strike), .STRIKE_WORD(strike_word), .STRIKE_BIT(strike_bit), .STRIKE_FC(strike_fc)
  );

  always #(PERIOD / 2) clk = !clk;

  // Time each change of Q from its clock edge
  always @(posedge clk) edge_time = $realtime;
  always @(q) if (ready === 1'b1 && $realtime - edge_time > access) access = $realtime - edge_time;

  // Set up one access for the next rising edge
  task automatic access_word(input logic write, input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    en = 1'b1;
    we = write;
    a = word;
    d = data;
    @(posedge clk);
    #(PERIOD / 2 - 1.0);
    en = 1'b0;
  endtask

  // Read a word back and compare
  task automatic check_word(input logic [3:0] word, input logic [15:0] expected, input string what);
    access_word(1'b0, word, 16'd0);
    if (q !== expected) begin
      errors++;
      $display("palcap_model_run: %s read %h from word %0d, expected %h", what, q, word, expected);
    end
  endtask

  initial begin
    $display("palcap_model_run: reset");
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;

    // Calibrate
    while (ready !== 1'b1 && cal_cycles < LOCK_CYCLES_MAX) begin
      @(negedge clk);
      #1;
      cal_cycles++;
    end
    #1;
    $display("palcap_model_run: READY after %0d falling edges, code %0d, FAIL %b", cal_cycles, code, fail);
    if (ready !== 1'b1 || code !== 4'(dut.lock_code()) || fail !== dut.lock_fails()) begin
      errors++;
      $display("palcap_model_run: the logic locked %0d, the model's equation %0d", code, dut.lock_code());
    end

    // Write two words and read them back alternately
    access_word(1'b1, 4'd0, EVEN);
    access_word(1'b1, 4'd1, ODD);
    repeat (2) begin
      check_word(4'd0, EVEN, "pattern");
      check_word(4'd1, ODD, "pattern");
    end

    // Strike below and above the critical charge
    strike_word = 4'd1;
    strike_bit = 4'd3;
    strike_fc = 0.95 * dut.qcrit_fc;
    #1 strike = 1'b1;
    #1 strike = 1'b0;
    check_word(4'd1, ODD, "after a strike below the critical charge");
    upset_errors += q !== ODD;
    strike_fc = 1.05 * dut.qcrit_fc;
    #1 strike = 1'b1;
    #1 strike = 1'b0;
    check_word(4'd1, ODD ^ 16'h0008, "after a strike above the critical charge");
    upset_errors += q !== (ODD ^ 16'h0008);

    // Sweep the strike charge on a 5 fC grid
    first_upset = 0.0;
    for (int charge = 5; charge <= 200; charge += 5) begin
      access_word(1'b1, 4'd2, EVEN);
      strike_word = 4'd2;
      strike_bit = 4'd5;
      strike_fc = charge;
      #1 strike = 1'b1;
      #1 strike = 1'b0;
      access_word(1'b0, 4'd2, 16'd0);
      if (q === (EVEN ^ 16'h0020) && first_upset == 0.0) first_upset = charge;
      if (q === EVEN) $display("palcap_model_run: strike of %0d fC leaves the bit", charge);
      else $display("palcap_model_run: strike of %0d fC flips the bit", charge);
    end

    $display("model_code = %0d", code);
    $display("model_fail = %0d", fail);
    $display("model_cal_cycles = %0d", cal_cycles);
    $display("model_access_ns = %0.4f", access);
    $display("model_errors = %0d", errors);
    $display("qcrit_fc = %0.3f", dut.qcrit_fc);
    $display("upset_errors = %0d", upset_errors);
    $display("first_upset_fc = %0.1f", first_upset);
    $finish;
  end

endmodule
