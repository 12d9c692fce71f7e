// ==========================================================================
// model_x1_tb.sv  first integrator of the loop model, open loop
// ==========================================================================
// With vref at zero the DAC gives no charge, so x1 integrates the input,
// the offsets and the trim level alone.

`timescale 1ns / 1ps

module model_x1_tb;

  logic       clk = 1'b0;
  logic       rst_int = 1'b1;
  logic [3:0] d;
  integer     cycles;

  lodrift_model dut (
    .clk       (clk),
    .vin       (1.0e-3),
    .trim      (5'd16),
    .rst_int   (rst_int),
    .cal_short (1'b0),
    .d         (d)
  );

  always #488.28125 clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_x1_tb: no +cycles=N");
    @(posedge clk);
    rst_int <= 1'b0;
    repeat (cycles) @(posedge clk);
    $display("x1 = %.12e", dut.x1);
    $finish;
  end

endmodule
