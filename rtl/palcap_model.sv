// PALCAP timed model

`timescale 1ns / 1ps

module palcap_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  output logic        READY,
  output logic        FAIL,
  output logic [3:0]  CODE,
  input  logic        STRIKE,
  input  logic [3:0]  STRIKE_WORD,
  input  logic [3:0]  STRIKE_BIT,
  input  real         STRIKE_FC
);

  // Block parameters
  // Each comes from a block simulation at the corner the model stands for,
  // read from the file named by +palcap_params.
  real delay_offset_ns;   // CLK to DLY at code 0
  real delay_step_ns;     // added by each code
  real wordline_ns;       // CLK to the wordline at the replica column
  real dly_sae_ns;        // DLY to SAE into 17 amplifiers
  real sae_q_ns;          // SAE to Q at 20 fF, slower edge
  real cell_current_ua;   // replica cell's read current
  real bitline_ff;        // replica bitline capacitance
  real sense_lag_ns;      // replica sense nodes behind the bitline split
  real skew_mv;           // replica amplifier's skew toward the wrong answer
  real qcrit_fc;          // extracted cell's critical charge

  logic [15:0] memory [16];
  logic        ok;
  logic        cal;

  // Calibration logic, the same RTL as the macro's
  palcap_cal logic_core (
    .clk(CLK), .rst_n(RST_N), .ok(ok),
    .code(CODE), .cal(cal), .ready(READY), .fail(FAIL)
  );

  // SAE after the clock edge
  function automatic real sae_ns(input int code);
    return delay_offset_ns + code * delay_step_ns + dly_sae_ns;
  endfunction

  // Split on the replica's sense nodes, t after the clock edge
  // The cell current over the bitline capacitance gives the slope in mV/ns
  // (uA/fF is V/ns), starting when the wordline arrives and seen late by the
  // sense-node lag.
  function automatic real sense_split_mv(input real t);
    real slope_mv_ns;
    slope_mv_ns = 1000.0 * cell_current_ua / bitline_ff;
    return (t > wordline_ns + sense_lag_ns) ? slope_mv_ns * (t - wordline_ns - sense_lag_ns) : 0.0;
  endfunction

  // Replica's result at a code
  function automatic logic replica_passes(input int code);
    return sense_split_mv(sae_ns(code)) > skew_mv;
  endfunction

  // Access from the clock edge at a code
  function automatic real access_ns(input int code);
    return sae_ns(code) + sae_q_ns;
  endfunction

  // Lock code that calibration reaches
  // The first passing code gets one step of margin, and the code saturates at
  // 15, where no margin step is left.
  function automatic int lock_code();
    for (int code = 0; code < 15; code++)
      if (replica_passes(code)) return code + 1;
    return 15;
  endfunction

  function automatic logic lock_fails();
    for (int code = 0; code < 15; code++)
      if (replica_passes(code)) return 1'b0;
    return 1'b1;
  endfunction

  // Read the parameter file
  // Every name must appear once as "name = value", and anything else fails.
  initial begin : load_parameters
    string path, line, name;
    int    file, status, found;
    real   value;
    found = 0;
    if (!$value$plusargs("palcap_params=%s", path))
      $fatal(1, "palcap_model: no +palcap_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "palcap_model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
      status = $sscanf(line, "%s = %f", name, value);
      if (status != 2)
        $fatal(1, "palcap_model: unreadable line in %s: %s", path, line);
      if (name == "delay_offset_ns") delay_offset_ns = value;
      else if (name == "delay_step_ns") delay_step_ns = value;
      else if (name == "wordline_ns") wordline_ns = value;
      else if (name == "dly_sae_ns") dly_sae_ns = value;
      else if (name == "sae_q_ns") sae_q_ns = value;
      else if (name == "cell_current_ua") cell_current_ua = value;
      else if (name == "bitline_ff") bitline_ff = value;
      else if (name == "sense_lag_ns") sense_lag_ns = value;
      else if (name == "skew_mv") skew_mv = value;
      else if (name == "qcrit_fc") qcrit_fc = value;
      else $fatal(1, "palcap_model: unknown parameter %s in %s", name, path);
      found++;
    end
    $fclose(file);
    if (found != 10)
      $fatal(1, "palcap_model: %0d parameters in %s, expected 10 names once each", found, path);
    if (delay_step_ns <= 0.0 || cell_current_ua <= 0.0 || bitline_ff <= 0.0 || qcrit_fc <= 0.0)
      $fatal(1, "palcap_model: step, current, capacitance and critical charge must be positive");
  end

  // Accesses at the rising edge
  // CAL forces a read of the word on A whatever EN and WE say. All 17
  // amplifiers fire together, so the data outputs and OK update at the same
  // time. A read whose sense nodes have not split yet resolves nothing.
  always @(posedge CLK) begin : access
    logic        read, write;
    logic [15:0] word;
    real         t_sae;
    read = cal === 1'b1 || (EN === 1'b1 && WE === 1'b0);
    write = cal !== 1'b1 && EN === 1'b1 && WE === 1'b1;
    if (write) memory[A] <= D;
    if (read) begin
      t_sae = sae_ns(CODE);
      word = sense_split_mv(t_sae) > 0.0 ? memory[A] : 16'bx;
      Q <= #(t_sae + sae_q_ns) word;
      ok <= #(t_sae + sae_q_ns) replica_passes(CODE);
    end
  end

  // Upset check
  // The critical charge is the cell's worst node, state and polarity, so a
  // strike above it flips the bit and one below it leaves the bit.
  always @(posedge STRIKE) begin
    if (STRIKE_FC > qcrit_fc)
      memory[STRIKE_WORD][STRIKE_BIT] = !memory[STRIKE_WORD][STRIKE_BIT];
  end

endmodule
