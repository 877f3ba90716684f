// Harness shared by the palcap_cal testbench and its reset test
// It is included inside each test's module: the calibration logic, a free-running
// clock, a replica whose read passes from pass_code on, and the error and case counts.

  localparam real PERIOD = 20.0;
  localparam real SENSE_DELAY = 3.0;
  localparam int NEVER = 16;
  localparam int EDGE_LIMIT = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ok = 1'bx;
  logic [3:0] code;
  logic       cal, ready, fail;

  int pass_code = NEVER;
  int passed = 0;
  int failed = 0;
  int errors = 0;
  bit watch = 1'b0;

  palcap_cal dut (
    .clk(clk), .rst_n(rst_n), .ok(ok),
    .code(code), .cal(cal), .ready(ready), .fail(fail)
  );

  // Clock, high phase is the access
  always #(PERIOD / 2) clk = !clk;

  // Replica model
  // A read is forced at each rising edge while cal is high. The latched
  // result appears one sense delay later and holds until the next read, so
  // ok starts unknown, as after power-up.
  always @(posedge clk) begin
    if (cal === 1'b1) ok <= #(SENSE_DELAY) (code >= pass_code);
  end

  // Record errors, printing the first few of each case
  task automatic error(input string message);
    errors++;
    if (errors <= 5) $display("  error at %0.3f ns: %s", $realtime, message);
  endtask

  // Flag any x or z output
  // Icarus gives $isunknown of a concatenation as 1, so use a reduction.
  function automatic bit outputs_unknown();
    return (^{code, cal, ready, fail}) === 1'bx;
  endfunction

  // Close a case
  task automatic finish_case(input string name);
    if (errors == 0) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", name, errors);
    end
    errors = 0;
  endtask
