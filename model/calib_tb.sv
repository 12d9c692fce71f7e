// ==========================================================================
// calib_tb.sv  power-up calibration of the model, then a zero-input record
// ==========================================================================
`timescale 1ns / 1ps

module calib_tb;

  localparam real PERIOD_NS = 976.5625;
  localparam int  LIMIT     = 2000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] d;
  logic [4:0] trim;
  logic       rst_int, cal_short, cal_done;

  lodrift_cal engine (
    .clk       (clk),
    .rst_n     (rst_n),
    .d         (d),
    .trim      (trim),
    .rst_int   (rst_int),
    .cal_short (cal_short),
    .cal_done  (cal_done)
  );

  lodrift_model modulator (
    .clk       (clk),
    .vin       (0.0),
    .trim      (trim),
    .rst_int   (rst_int),
    .cal_short (cal_short),
    .d         (d)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // rising edges from reset release up to the one that sets CAL_DONE
  integer cycles = 0;
  always @(posedge clk)
    if (rst_n && !cal_done) cycles++;

  integer samples, file, cycle;
  string  path;

  initial begin
    if (!$value$plusargs("samples=%d", samples)) samples = 65536;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "calib_tb: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "calib_tb: cannot write %s", path);

    // power-on reset over four cycles, released after a rising edge
    repeat (4) @(posedge clk);
    #(PERIOD_NS / 8.0) rst_n = 1'b1;

    while (!cal_done && cycles < LIMIT) @(posedge clk);
    @(negedge clk);
    if (!cal_done) $fatal(1, "calib_tb: no calibration done within %0d cycles", LIMIT);
    $display("cal_cycles = %0d", cycles);
    $display("trim_code = %0d", trim);

    // trimmed offset, balanced input
    for (cycle = 0; cycle < samples; cycle++) begin
      @(posedge clk);
      $fdisplay(file, "%0d", $countones(d) - 2);
    end
    $fclose(file);
    $display("offset_model_uv = %.3f", 1.0e6 * (modulator.offset_untrimmed + modulator.trim_level[trim]));
    $finish;
  end

endmodule
