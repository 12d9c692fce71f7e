// ==========================================================================
// lodrift_cal_reset_tb.sv  engine outputs known from reset onward
// ==========================================================================

`timescale 1ns / 1ps

module lodrift_cal_reset_tb;

  // ------------------------------------------------------------------------
  // Settings
  // ------------------------------------------------------------------------
  localparam real PERIOD_NS    = 976.5625;
  localparam int  CYCLE_LIMIT  = 1400;
  localparam int  RESET_CYCLES = 3;

  // ------------------------------------------------------------------------
  // Engine and model
  // ------------------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  real        vin   = 0.2;
  logic [3:0] model_d;
  logic [3:0] d;
  logic       d_valid = 1'b0;
  logic [4:0] trim;
  logic       rst_int, cal_short, cal_done;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  lodrift_cal engine (
    .clk       (clk),
    .rst_n     (rst_n),
    .d         (d),
    .trim      (trim),
    .rst_int   (rst_int),
    .cal_short (cal_short),
    .cal_done  (cal_done)
  );

  lodrift_model model (
    .clk       (clk),
    .vin       (vin),
    .trim      (trim),
    .rst_int   (rst_int),
    .cal_short (cal_short),
    .d         (model_d)
  );

  // D stays unknown from each reset until the engine opens its first
  // window, so the engine must not depend on it before then.
  assign d = d_valid ? model_d : 4'bx;

  always @(negedge rst_n) d_valid = 1'b0;
  always @(posedge rst_int) if (rst_n === 1'b1) d_valid = 1'b1;

  // ------------------------------------------------------------------------
  // Unknown output bits, sampled after every clock and reset edge
  // ------------------------------------------------------------------------
  integer reset_unknown = 0;
  integer samples       = 0;
  logic   watching      = 1'b0;

  task automatic sample();
    logic [7:0] outputs;
    outputs = {trim, rst_int, cal_short, cal_done};
    samples++;
    for (int index = 0; index < 8; index++)
      if ($isunknown(outputs[index])) reset_unknown++;
  endtask

  always @(clk)   if (watching) #1 sample();
  always @(rst_n) if (watching) #1 sample();

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  task automatic run_to_done(input string what);
    int cycle;
    for (cycle = 1; cycle <= CYCLE_LIMIT && cal_done !== 1'b1; cycle++) @(posedge clk);
    if (cal_done !== 1'b1) $fatal(1, "lodrift_cal_reset_tb: no cal_done within %0d cycles %s", CYCLE_LIMIT, what);
    $display("cal_done %s, trim %0d", what, trim);
  endtask

  task automatic release_reset();
    repeat (RESET_CYCLES) @(posedge clk);
    #1 rst_n = 1'b1;
  endtask

  initial begin

    // unknown power-up with the clock running, reset asserted between edges
    repeat (3) @(posedge clk);
    #200 rst_n = 1'b0;
    watching = 1'b1;
    release_reset();
    run_to_done("after power-up");

    // reset in the middle of a search
    repeat (300) @(posedge clk);
    #300 rst_n = 1'b0;
    release_reset();
    run_to_done("after a reset during the search");

    // reset after the search
    repeat (20) @(negedge clk);
    #100 rst_n = 1'b0;
    release_reset();
    run_to_done("after a reset once done");

    repeat (4) @(posedge clk);
    $display("%0d output samples", samples);
    $display("reset_unknown = %0d", reset_unknown);
    $finish(0);
  end

endmodule
