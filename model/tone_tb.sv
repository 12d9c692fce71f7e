// ==========================================================================
// tone_tb.sv  model record of a sine or DC input
// ==========================================================================

`timescale 1ns / 1ps

module tone_tb;

  localparam real PERIOD_NS = 976.5625;
  localparam real PI        = 3.141592653589793;

  logic       clk = 1'b0;
  real        vin = 0.0;
  logic [4:0] trim = 5'd16;
  logic       rst_int = 1'b1;
  logic       cal_short = 1'b0;
  logic [3:0] d;

  lodrift_model dut (
    .clk       (clk),
    .vin       (vin),
    .trim      (trim),
    .rst_int   (rst_int),
    .cal_short (cal_short),
    .d         (d)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // ------------------------------------------------------------------------
  // Plus-arguments
  // ------------------------------------------------------------------------
  // Reals arrive as text and go through $sscanf, which reads exponents.
  function automatic real real_arg(input string name, input real fallback);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%f", value) != 1) $fatal(1, "tone_tb: +%s=%s is no number", name, text);
    return value;
  endfunction

  integer samples, skip, code, file, cycle;
  real    amplitude, frequency, level, phase;
  string  path;

  initial begin
    amplitude = real_arg("amplitude", 0.0);
    frequency = real_arg("frequency", 1000.0);
    level     = real_arg("dc", 0.0);
    if (!$value$plusargs("samples=%d", samples)) samples = 65536;
    if (!$value$plusargs("skip=%d", skip)) skip = 256;
    if ($value$plusargs("trim=%d", code)) trim = code[4:0];
    if (!$value$plusargs("out=%s", path)) $fatal(1, "tone_tb: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tone_tb: cannot write %s", path);

    // one reset cycle, then the record after the start-up cycles
    @(posedge clk);
    rst_int <= 1'b0;
    for (cycle = -skip; cycle < samples; cycle++) begin
      @(posedge clk);
      if (cycle >= 0) $fdisplay(file, "%0d", $countones(d) - 2);
    end
    $fclose(file);
    $finish;
  end

  // input sampled at the strobe, so the sine is evaluated there
  always @(posedge clk) begin
    phase = 2.0 * PI * frequency * ($realtime + PERIOD_NS / 2.0) * 1.0e-9;
    vin   = level + amplitude * $sin(phase);
  end

endmodule
