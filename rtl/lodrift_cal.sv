// ==========================================================================
// lodrift_cal.sv  power-up offset trim search
// ==========================================================================

module lodrift_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] d,
  output logic [4:0] trim,
  output logic       rst_int,
  output logic       cal_short,
  output logic       cal_done
);

  // ------------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------------
  localparam int                 START_CYCLES  = 32;
  localparam int                 WINDOW_LENGTH = 128;
  localparam logic        [4:0]  MID_CODE      = 5'd16;
  localparam logic signed [15:0] S_HALF        = 16'sd2;

  typedef enum logic [2:0] {
    START,
    CLEAR,
    RAMP,
    DECIDE,
    DONE
  } stage_t;

  // ------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------
  stage_t             stage;
  logic        [6:0]  count;
  logic        [4:0]  trial;
  logic signed [15:0] sum;

  logic        [2:0]  level;
  logic signed [8:0]  weighted;
  logic               keep;
  logic        [4:0]  kept_code;

  // ------------------------------------------------------------------------
  // Reset release
  // ------------------------------------------------------------------------
  // The power-on reset is asserted at any time and released at any time,
  // so its release passes two registers before it reaches the sequence.
  logic [1:0] release_stages;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_stages <= 2'b00;
    else        release_stages <= {release_stages[0], 1'b1};
  end

  assign run_n = release_stages[1];

  // ------------------------------------------------------------------------
  // Ramp-weighted output
  // ------------------------------------------------------------------------
  // The product is written as a multiply so that an unknown D stays
  // unknown in simulation instead of falling into a case default.
  assign level     = 3'(d[0]) + 3'(d[1]) + 3'(d[2]) + 3'(d[3]);
  assign weighted  = 9'(signed'({2'b00, count}) * (signed'({1'b0, level}) - 5'sd2));
  assign keep      = (sum <= S_HALF);
  assign kept_code = keep ? trim : (trim & ~trial);

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------
  // Every stage length is even, so each window starts in the same chopper
  // state.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      stage     <= START;
      count     <= 7'(START_CYCLES - 1);
      trial     <= 5'b10000;
      sum       <= '0;
      trim      <= MID_CODE;
      rst_int   <= 1'b1;
      cal_short <= 1'b0;
      cal_done  <= 1'b0;
    end else begin
      case (stage)

        // start-up with the input shorted
        START: begin
          rst_int   <= 1'b0;
          cal_short <= 1'b1;
          if (count == '0) begin
            stage   <= CLEAR;
            rst_int <= 1'b1;
          end else begin
            count <= count - 7'd1;
          end
        end

        // integrators cleared, decision of this cycle not weighted
        CLEAR: begin
          stage   <= RAMP;
          count   <= 7'(WINDOW_LENGTH - 1);
          sum     <= '0;
          rst_int <= 1'b0;
        end

        // weights 127 down to 0
        RAMP: begin
          sum <= sum + 16'(weighted);
          if (count == '0) stage <= DECIDE;
          else count <= count - 7'd1;
        end

        // keep or clear the trial bit, then set the next one
        DECIDE: begin
          if (trial[0]) begin
            stage     <= DONE;
            trim      <= kept_code;
            cal_short <= 1'b0;
            cal_done  <= 1'b1;
          end else begin
            stage   <= CLEAR;
            trial   <= trial >> 1;
            trim    <= kept_code | (trial >> 1);
            rst_int <= 1'b1;
          end
        end

        // DONE holds every output until the next reset
        default: ;

      endcase
    end
  end

endmodule
