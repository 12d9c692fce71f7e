// ==========================================================================
// lodrift_model.sv  real-number model of the lodrift modulator loop
// ==========================================================================
// One decision a clock: the latch strobes at the falling edge of CLK, D
// follows at once and both integrators then take their phi2 step. Every
// parameter comes from the file named by +params=FILE, written by
// model/characterise.py at the bench's corner and seed. Noise figures are
// estimates from .noise and kT/C, not from a periodic noise analysis.

`timescale 1ns / 1ps

module lodrift_model (
  input  logic       clk,
  input  real        vin,
  input  logic [4:0] trim,
  input  logic       rst_int,
  input  logic       cal_short,
  output logic [3:0] d
);

  // ------------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------------
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.141592653589793;
  localparam real OSR       = 128.0;
  localparam real TPHI2     = 448e-9;   // phi2 width less the non-overlap
  localparam real SUM_U     = 0.5;      // summer, Cu / Cfs
  localparam real SUM_X1    = 1.0;      // Cx1 / Cfs
  localparam real SUM_X2    = 0.5;      // Cx2 / Cfs
  localparam real BETA_SUM  = 0.3;      // Cfs over the summing-node total

  // ------------------------------------------------------------------------
  // Parameters
  // ------------------------------------------------------------------------
  real temperature_k, vref;
  real cs1_p [0:3];
  real cs1_n [0:3];
  real cf1_p, cf1_n, cp1, ctop, cs2, cf2, cp2;
  real gain_ota1, gbw_ota1, slew_ota1, chop_leak;
  real gain_ota2, gbw_ota2, slew_ota2;
  real gain_sum;
  real noise_white_ota1, noise_flicker_inband, noise_flicker_fs2;
  real vos_ota1, vos_ota2, vos_sum;
  real vos_cmp [0:3];
  real threshold [0:3];
  real trim_level [0:31];
  real offset_untrimmed;
  real offset_extra = 0.0;
  integer seed = 1;
  integer noise = 1;          // +noise=0 compares with a noiseless transient

  // ------------------------------------------------------------------------
  // Derived loop terms
  // ------------------------------------------------------------------------
  real unit_weight [0:3];     // (Cs_p,i / Cf_p + Cs_n,i / Cf_n) / 2
  real cs1_total;             // both sides
  real a1, a2, beta1, beta2, tau1, tau2;
  real hold1, gain1, hold2, gain2, gain_summer;
  real top_ratio;             // top-plate node over Cs1, one side
  real sigma1, sigma2;

  // ------------------------------------------------------------------------
  // State
  // ------------------------------------------------------------------------
  real x1 = 0.0, x2 = 0.0, w = 0.0, y = 0.0, u = 0.0;
  integer chop = 1;
  integer cycles = 0;

  // ------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------
  function automatic real lookup(input string name);
    integer file, found;
    string key, path;
    real value;
    reg [8*1024-1:0] line;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "lodrift_model: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lodrift_model: cannot open %s", path);
    found = 0;
    while (!$feof(file) && !found) begin
      if ($fgets(line, file) && $sscanf(line, "%s %f", key, value) == 2 && key == name) found = 1;
    end
    $fclose(file);
    if (!found) $fatal(1, "lodrift_model: %s missing from %s", name, path);
    return value;
  endfunction

  function automatic string indexed(input string stem, input integer index, input integer width);
    string text;
    if (width == 2) text = $sformatf("%s%02d", stem, index);
    else text = $sformatf("%s%0d", stem, index);
    return text;
  endfunction

  initial begin
    integer index;
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise));

    temperature_k        = lookup("temperature_k");
    vref                 = lookup("vref");
    for (index = 0; index < 4; index++) begin
      cs1_p[index]     = lookup(indexed("cs1_p", index, 1));
      cs1_n[index]     = lookup(indexed("cs1_n", index, 1));
      vos_cmp[index]   = lookup(indexed("vos_cmp", index, 1));
      threshold[index] = lookup(indexed("threshold_", index, 1));
    end
    cf1_p                = lookup("cf1_p");
    cf1_n                = lookup("cf1_n");
    cp1                  = lookup("cp1");
    ctop                 = lookup("ctop");
    cs2                  = lookup("cs2");
    cf2                  = lookup("cf2");
    cp2                  = lookup("cp2");
    gain_ota1            = lookup("gain_ota1");
    gbw_ota1             = lookup("gbw_ota1");
    slew_ota1            = lookup("slew_ota1");
    chop_leak            = lookup("chop_leak");
    gain_ota2            = lookup("gain_ota2");
    gbw_ota2             = lookup("gbw_ota2");
    slew_ota2            = lookup("slew_ota2");
    gain_sum             = lookup("gain_sum");
    noise_white_ota1     = lookup("noise_white_ota1");
    noise_flicker_inband = lookup("noise_flicker_inband");
    noise_flicker_fs2    = lookup("noise_flicker_fs2");
    vos_ota1             = lookup("vos_ota1");
    vos_ota2             = lookup("vos_ota2");
    vos_sum              = lookup("vos_sum");
    for (index = 0; index < 32; index++)
      trim_level[index]  = lookup(indexed("trim_level_", index, 2));
    offset_untrimmed     = lookup("offset_untrimmed");

    // int1: DAC unit weights, feedback factor and finite-gain step
    a1 = 0.0;
    cs1_total = 0.0;
    for (index = 0; index < 4; index++) begin
      unit_weight[index] = (cs1_p[index] / cf1_p + cs1_n[index] / cf1_n) / 2.0;
      a1 += unit_weight[index];
      cs1_total += cs1_p[index] + cs1_n[index];
    end
    beta1 = (cf1_p + cf1_n) / (cf1_p + cf1_n + cs1_total + 2.0 * cp1);
    hold1 = (1.0 + 1.0 / gain_ota1) / (1.0 + 1.0 / (gain_ota1 * beta1));
    gain1 = 1.0 / (1.0 + 1.0 / (gain_ota1 * beta1));
    tau1  = 1.0 / (2.0 * PI * beta1 * gbw_ota1);

    // int2
    a2    = cs2 / cf2;
    beta2 = cf2 / (cf2 + cs2 + cp2);
    hold2 = (1.0 + 1.0 / gain_ota2) / (1.0 + 1.0 / (gain_ota2 * beta2));
    gain2 = 1.0 / (1.0 + 1.0 / (gain_ota2 * beta2));
    tau2  = 1.0 / (2.0 * PI * beta2 * gbw_ota2);

    gain_summer = 1.0 / (1.0 + 1.0 / (gain_sum * BETA_SUM));

    // Input-referred noise a cycle: kT/C of both phases and sides, ota1
    // white noise over the closed phi2 loop, and the two flicker terms
    // (devices outside the chopper in band, those inside at fs/2) spread
    // white over fs/2 so that their in-band share is the .noise estimate.
    // Noise charge lands on the whole top-plate node but reaches the input
    // through Cs1, so kT/C grows by ctop/Cs1 and every ota1 term by its
    // square.
    top_ratio = 2.0 * ctop / cs1_total;
    sigma1 = $sqrt(4.0 * BOLTZMANN * temperature_k / cs1_total * 2.0 * top_ratio
                   + top_ratio * top_ratio * (noise_white_ota1 * PI / 2.0 * beta1 * gbw_ota1
                                              + (noise_flicker_inband + noise_flicker_fs2) * OSR));
    sigma2 = $sqrt(4.0 * BOLTZMANN * temperature_k / (2.0 * cs2));
  end

  // ------------------------------------------------------------------------
  // Settling of a phi2 step, slewing first where the step is large
  // ------------------------------------------------------------------------
  function automatic real settled(input real step, input real tau, input real slew);
    real size, slewing, left;
    size = (step < 0.0) ? -step : step;
    if (size <= slew * tau)
      left = size * $exp(-TPHI2 / tau);
    else begin
      slewing = size / slew - tau;
      if (slewing >= TPHI2) left = size - slew * TPHI2;
      else left = slew * tau * $exp(-(TPHI2 - slewing) / tau);
    end
    return (step < 0.0) ? step + left : step - left;
  endfunction

  function automatic real gaussian();
    if (noise == 0) return 0.0;
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // ------------------------------------------------------------------------
  // One cycle
  // ------------------------------------------------------------------------
  always @(negedge clk) begin : cycle
    integer index;
    logic [3:0] decision;
    real charge, target1, target2, offset;

    if (rst_int) begin
      x1 = 0.0;
      x2 = 0.0;
    end

    // phi1: sample, sum, strobe
    u = cal_short ? 0.0 : vin;
    w = gain_summer * (SUM_U * u + SUM_X1 * x1 + SUM_X2 * x2) + vos_sum / BETA_SUM;
    for (index = 0; index < 4; index++)
      decision[index] = (w > threshold[index] + vos_cmp[index]);
    d <= decision;
    y = 0.0;
    for (index = 0; index < 4; index++)
      y += decision[index] ? vref / 4.0 : -vref / 4.0;

    // phi2: DAC units by D, trim and offsets, chopped ota1 offset
    if (!rst_int) begin
      offset = offset_untrimmed + offset_extra + trim_level[trim];
      charge = a1 * (u + offset + chop * vos_ota1 + sigma1 * gaussian());
      for (index = 0; index < 4; index++)
        charge -= unit_weight[index] * (decision[index] ? vref : -vref);
      target2 = hold2 * x2 + gain2 * a2 * (x1 + vos_ota2 + sigma2 * gaussian());
      target1 = hold1 * x1 + gain1 * charge;
      x2 = x2 + settled(target2 - x2, tau2, slew_ota2);
      x1 = x1 + settled(target1 - x1, tau1, slew_ota1);
    end

    // The chopper toggles as phi1 rises, and ota1 gives up chop_leak of x1
    // each time, which its gain with the choppers held still does not show.
    x1 = x1 * (1.0 - chop_leak);
    chop = -chop;
    cycles++;
  end

endmodule
