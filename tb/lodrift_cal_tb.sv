// ==========================================================================
// lodrift_cal_tb.sv  trim search checked against the loop model
// ==========================================================================

`timescale 1ns / 1ps

module lodrift_cal_tb;

  // ------------------------------------------------------------------------
  // Settings
  // ------------------------------------------------------------------------
  localparam real PERIOD_NS    = 976.5625;
  localparam int  NOISY_LANES  = 4;
  localparam int  LANES        = NOISY_LANES + 2;
  localparam int  FIXED_CASES  = 22;
  localparam int  CASES        = FIXED_CASES + 11;
  localparam int  RESET_CYCLES = 4;
  localparam int  CYCLE_BUDGET = 700;
  localparam int  CYCLE_LIMIT  = 2 * CYCLE_BUDGET;
  localparam int  HOLD_CYCLES  = 200;

  // The bridge input stays on, so a search that fails to short it ends on
  // a wrong code. The two noiseless lanes see it with opposite signs.
  localparam real VIN          = 0.2;

  // Threshold of the rule S <= 2, input-referred. S counts 0.5 V output
  // steps and the ramp weights add up to 8128.
  localparam real THRESHOLD    = 2.0 * 0.5 / 8128.0;

  // Either decision is accepted within a margin of the threshold. It adds
  // the window term (x2 at the end of the window, within 0.25 V, over 8128),
  // five sigma of noise on the ramp-weighted estimate in the noisy lanes
  // (15 uV rms allowed, 11.6 uV from the design values of kT/C and ota1
  // noise), and two offsets whose sign the bench does not track: the
  // chopped ota1 offset, which the alternating weights leave at
  // vos_ota1/127, and the ota2 offset, which int2 integrates into
  // vos_ota2/63.5. The noiseless lanes keep the window term and the
  // offsets alone, about 31 uV on the design values, so their cases 60 uV
  // above or below a trim level tell the rule S <= 2 from S <= 0 and from
  // S <= 3.
  localparam real WINDOW_TERM  = 0.25 / 8128.0;
  localparam real NOISE_TERM   = 5.0 * 15e-6;
  localparam real NEAR_LEVEL   = 60e-6;

  // ------------------------------------------------------------------------
  // Cases: injected input offset (V)
  // ------------------------------------------------------------------------
  // 123 uV + k x 250 uV puts every trial halfway between nominal trim
  // levels. The others land on the threshold or beyond the trim range.
  function automatic real fixed_offset(input int index);
    case (index)
      0:       return  123e-6;
      1:       return    0.0;
      2:       return  123e-6 + 15 * 250e-6;
      3:       return  123e-6 - 16 * 250e-6;
      4:       return  123e-6 + 14 * 250e-6;
      5:       return  123e-6 - 15 * 250e-6;
      6:       return  123e-6 +  7 * 250e-6;
      7:       return  123e-6 -  8 * 250e-6;
      8:       return  123e-6 +  5 * 250e-6;
      9:       return  123e-6 -  6 * 250e-6;
      10:      return  123e-6 +  1 * 250e-6;
      11:      return  123e-6 -  1 * 250e-6;
      12:      return  123e-6 + 11 * 250e-6;
      13:      return  123e-6 - 12 * 250e-6;
      14:      return  123e-6 + 7.5 * 250e-6;
      15:      return  123e-6 - 7.5 * 250e-6;
      16:      return  4.2e-3;
      17:      return -4.2e-3;
      18:      return  6.0e-3;
      19:      return -6.0e-3;
      20:      return  25e-3;
      21:      return -25e-3;
      default: return  0.0;
    endcase
  endfunction

  // Cases past the fixed ones leave the input 60 uV above or below the
  // trim level of a code, with the trim levels, untrimmed offset and
  // middle DAC level of the parameter file. The trial that first sets the
  // code's lowest set bit then sees exactly that residue.
  function automatic int near_code(input int index);
    case (index - FIXED_CASES)
      0:       return 16;
      1:       return  8;
      2:       return  4;
      3:       return  2;
      4:       return  1;
      5:       return 31;
      6:       return 21;
      7:       return 10;
      8:       return 16;
      9:       return  7;
      default: return 26;
    endcase
  endfunction

  function automatic real near_sign(input int index);
    return (index - FIXED_CASES < 8) ? 1.0 : -1.0;
  endfunction

  // ------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------
  string params_path;

  function automatic real parameter_value(input string name);
    integer file, found;
    string key;
    real value;
    reg [8*1024-1:0] line;
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "lodrift_cal_tb: cannot open %s", params_path);
    found = 0;
    while (!$feof(file) && !found)
      if ($fgets(line, file) && $sscanf(line, "%s %f", key, value) == 2 && key == name) found = 1;
    $fclose(file);
    if (!found) $fatal(1, "lodrift_cal_tb: %s missing from %s", name, params_path);
    return value;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  real dac_middle;

  function automatic real case_offset(input int index);
    int code;
    if (index < FIXED_CASES) return fixed_offset(index);
    code = near_code(index);
    return near_sign(index) * NEAR_LEVEL - parameter_value("offset_untrimmed")
         - parameter_value($sformatf("trim_level_%02d", code)) + dac_middle;
  endfunction

  // ------------------------------------------------------------------------
  // Lanes: one engine and one model for each noise seed, and two without
  // ------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  real         offset_now;
  real         offset_margin;
  event        case_start;

  wire  [4:0]  trim      [LANES];
  wire         rst_int   [LANES];
  wire         cal_short [LANES];
  wire         cal_done  [LANES];
  logic [31:0] accepted  [LANES];
  integer      seed_of   [LANES];

  always #(PERIOD_NS / 2.0) clk = ~clk;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    localparam bit NOISY = lane < NOISY_LANES;

    logic [4:0] lane_trim;
    logic       lane_rst_int, lane_cal_short, lane_cal_done;
    logic [3:0] d;
    real        vin = (NOISY || lane % 2 == 0) ? VIN : -VIN;
    real        margin;

    lodrift_cal engine (
      .clk       (clk),
      .rst_n     (rst_n),
      .d         (d),
      .trim      (lane_trim),
      .rst_int   (lane_rst_int),
      .cal_short (lane_cal_short),
      .cal_done  (lane_cal_done)
    );

    lodrift_model model (
      .clk       (clk),
      .vin       (vin),
      .trim      (lane_trim),
      .rst_int   (lane_rst_int),
      .cal_short (lane_cal_short),
      .d         (d)
    );

    assign trim[lane]      = lane_trim;
    assign rst_int[lane]   = lane_rst_int;
    assign cal_short[lane] = lane_cal_short;
    assign cal_done[lane]  = lane_cal_done;

    // The seed and noise switch are written after the model's own initial
    // block has read +seed and +noise, which the #0 guarantees.
    initial begin
      #0;
      seed_of[lane] = NOISY ? 1 + lane : 0;
      model.seed    = 1 + lane;
      model.noise   = NOISY;
    end

    // Successive approximation on the model's static offsets. A set bit of
    // the result is a code that some choice of the uncertain decisions
    // reaches.
    function automatic logic [31:0] search();
      logic [31:0] reached, next;
      int          trial;
      real         offset;
      reached = 32'd1;
      for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        next = '0;
        for (int code = 0; code < 32; code++) begin
          if (reached[code]) begin
            trial  = code | (1 << bit_index);
            offset = model.offset_untrimmed + model.offset_extra + model.trim_level[trial] - dac_middle;
            if (offset <= THRESHOLD + margin) next[trial] = 1'b1;
            if (offset >  THRESHOLD - margin) next[code]  = 1'b1;
          end
        end
        reached = next;
      end
      return reached;
    endfunction

    always @(case_start) begin
      margin             = offset_margin + WINDOW_TERM + (NOISY ? NOISE_TERM : 0.0);
      model.offset_extra = offset_now;
      accepted[lane]     = search();
    end
  end

  // ------------------------------------------------------------------------
  // Reporting
  // ------------------------------------------------------------------------
  integer failures   = 0;
  integer cal_cycles = 0;

  function automatic string code_list(input logic [31:0] codes);
    string text;
    text = "";
    for (int code = 0; code < 32; code++)
      if (codes[code]) text = {text, $sformatf(" %0d", code)};
    if (codes == '0) text = " none";
    return text;
  endfunction

  task automatic fail(input int index, input int lane, input string what);
    failures++;
    if (seed_of[lane] == 0)
      $display("FAIL case %0d offset %+.3f mV noiseless lane %0d: %s", index, offset_now * 1e3, lane, what);
    else
      $display("FAIL case %0d offset %+.3f mV seed %0d: %s", index, offset_now * 1e3, seed_of[lane], what);
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  real    unit_weight [4];
  integer done_at [LANES];
  logic   [4:0] held_trim [LANES];
  string  codes_text;

  function automatic int lanes_done();
    int count = 0;
    for (int lane = 0; lane < LANES; lane++) if (done_at[lane] != 0) count++;
    return count;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "lodrift_cal_tb: no +params=FILE");
    #1;
    offset_margin = magnitude(parameter_value("vos_ota1")) / 127.0
                  + magnitude(parameter_value("vos_ota2")) / 63.5;

    // With a shorted input the loop idles on the middle level, where units
    // 0 and 1 take VREFP and units 2 and 3 VREFN. Mismatch of the units
    // then leaves a DAC error that the trim must cancel as well.
    for (int unit = 0; unit < 4; unit++) begin
      unit_weight[unit] = (parameter_value($sformatf("cs1_p%0d", unit)) / parameter_value("cf1_p")
                         + parameter_value($sformatf("cs1_n%0d", unit)) / parameter_value("cf1_n")) / 2.0;
    end
    dac_middle = parameter_value("vref") * (unit_weight[0] + unit_weight[1] - unit_weight[2] - unit_weight[3])
               / (unit_weight[0] + unit_weight[1] + unit_weight[2] + unit_weight[3]);
    $display("threshold %.1f uV, margin %.1f uV with noise and %.1f uV without, middle DAC level %+.1f uV",
             THRESHOLD * 1e6, (offset_margin + WINDOW_TERM + NOISE_TERM) * 1e6, (offset_margin + WINDOW_TERM) * 1e6,
             dac_middle * 1e6);

    for (int index = 0; index < CASES; index++) begin

      // reset, new offset
      @(posedge clk);
      #1;
      rst_n      = 1'b0;
      offset_now = case_offset(index);
      ->case_start;
      repeat (RESET_CYCLES) @(posedge clk);
      #1;
      for (int lane = 0; lane < LANES; lane++)
        if (trim[lane] !== 5'd16 || rst_int[lane] !== 1'b1 || cal_short[lane] !== 1'b0 || cal_done[lane] !== 1'b0)
          fail(index, lane, $sformatf("reset state trim %0d rst_int %b cal_short %b cal_done %b",
                                      trim[lane], rst_int[lane], cal_short[lane], cal_done[lane]));
      rst_n = 1'b1;

      // calibration
      for (int lane = 0; lane < LANES; lane++) done_at[lane] = 0;
      for (int cycle = 1; cycle <= CYCLE_LIMIT; cycle++) begin
        @(posedge clk);
        #1;
        for (int lane = 0; lane < LANES; lane++)
          if (done_at[lane] == 0 && cal_done[lane] === 1'b1) done_at[lane] = cycle;
        if (lanes_done() == LANES) break;
      end

      // code, cycles and held outputs
      codes_text = "";
      for (int lane = 0; lane < LANES; lane++) begin
        codes_text = $sformatf("%s %0d", codes_text, trim[lane]);
        // a lane that never finishes is reported one cycle past the limit
        if (done_at[lane] == 0) begin
          fail(index, lane, $sformatf("no cal_done within %0d cycles", CYCLE_LIMIT));
          cal_cycles = CYCLE_LIMIT + 1;
          continue;
        end
        if (done_at[lane] > cal_cycles) cal_cycles = done_at[lane];
        if (done_at[lane] > CYCLE_BUDGET)
          fail(index, lane, $sformatf("cal_done after %0d cycles", done_at[lane]));
        if ($isunknown(trim[lane]) || accepted[lane][trim[lane]] !== 1'b1)
          fail(index, lane, $sformatf("trim %0d, accepted%s", trim[lane], code_list(accepted[lane])));
        held_trim[lane] = trim[lane];
      end
      $display("case %0d offset %+.3f mV: trim%s, accepted%s with noise and%s without", index, offset_now * 1e3,
               codes_text, code_list(accepted[0]), code_list(accepted[LANES - 1]));

      repeat (HOLD_CYCLES) begin
        @(posedge clk);
        #1;
        for (int lane = 0; lane < LANES; lane++)
          if (done_at[lane] != 0 && (trim[lane] !== held_trim[lane] || rst_int[lane] !== 1'b0
                                     || cal_short[lane] !== 1'b0 || cal_done[lane] !== 1'b1)) begin
            fail(index, lane, $sformatf("outputs moved after cal_done: trim %0d rst_int %b cal_short %b cal_done %b",
                                        trim[lane], rst_int[lane], cal_short[lane], cal_done[lane]));
            done_at[lane] = 0;
          end
      end
    end

    $display("failures = %0d", failures);
    $display("cal_cycles = %0d", cal_cycles);
    $finish(0);
  end

endmodule
