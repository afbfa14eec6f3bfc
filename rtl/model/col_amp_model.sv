// =============================================================================
// col_amp_model.sv: column amplifier as a closed loop with finite gain
// =============================================================================

`timescale 1ns / 1ps

module col_amp_model (
  input  logic az,
  input  logic g64,
  input  real  in,
  output real  out
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.14159265358979;

  // Parameters
  real ratio16, ratio64;
  real gain_low_db, gain_mid_db, gain_high_db;
  real gbw, slew, az_level, injection, drift, floor_level;
  real unit_capacitance, temperature;
  integer seed;

  initial begin
    ratio16          = 4.0;
    ratio64          = 64.0;
    gain_low_db      = 80.0;
    gain_mid_db      = 80.0;
    gain_high_db     = 80.0;
    gbw              = 60e6;
    slew             = 50.0;
    az_level         = 0.4;
    injection        = 0.0;
    drift            = 0.0;
    floor_level      = 0.3;
    unit_capacitance = 41e-15;
    temperature      = 300.0;
    seed             = 0;
    void'($value$plusargs("amp_ratio16=%f", ratio16));
    void'($value$plusargs("amp_ratio64=%f", ratio64));
    void'($value$plusargs("amp_gain_low_db=%f", gain_low_db));
    void'($value$plusargs("amp_gain_mid_db=%f", gain_mid_db));
    void'($value$plusargs("amp_gain_high_db=%f", gain_high_db));
    void'($value$plusargs("amp_gbw=%f", gbw));
    void'($value$plusargs("amp_slew=%f", slew));
    void'($value$plusargs("amp_az_level=%f", az_level));
    void'($value$plusargs("amp_injection=%f", injection));
    void'($value$plusargs("amp_drift=%f", drift));
    void'($value$plusargs("amp_floor=%f", floor_level));
    void'($value$plusargs("unit_capacitance=%f", unit_capacitance));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("noise_seed=%d", seed));
  end

  // ---------------------------------------------------------------------------
  // Open-loop gain over the output range, piecewise linear in dB between
  // 0.40, 0.53 and 0.66 V and flat outside
  // ---------------------------------------------------------------------------

  function automatic real open_loop_gain(input real level);
    real db;
    if (level <= 0.40)      db = gain_low_db;
    else if (level <= 0.53) db = gain_low_db + (gain_mid_db - gain_low_db) * (level - 0.40) / 0.13;
    else if (level <= 0.66) db = gain_mid_db + (gain_high_db - gain_mid_db) * (level - 0.53) / 0.13;
    else                    db = gain_high_db;
    return 10.0 ** (db / 20.0);
  endfunction

  // Closed-loop gain R / (1 + (1 + R) / A0)
  function automatic real closed_loop_gain(input real ratio, input real level);
    return ratio / (1.0 + (1.0 + ratio) / open_loop_gain(level));
  endfunction

  // ---------------------------------------------------------------------------
  // Autozero release: input level, output level and kT/C of the summing node
  // ---------------------------------------------------------------------------

  real ratio, in_zero, out_zero, released_at, az_noise;

  always @(negedge az) begin
    ratio       = g64 ? ratio64 : ratio16;
    in_zero     = in;
    released_at = $realtime;
    az_noise    = 0.0;
    if (seed != 0)
      az_noise = (1.0 + ratio) * $sqrt(BOLTZMANN * temperature / ((1.0 + ratio) * unit_capacitance))
               * $dist_normal(seed, 0, 1000000) / 1.0e6;
    out_zero = az_level + injection + az_noise;
  end

  // ---------------------------------------------------------------------------
  // Settled output: the gain is the secant over the step, taken at its middle
  // ---------------------------------------------------------------------------

  function automatic real settled_output();
    real start, step, target;
    start  = out_zero + drift * ($realtime - released_at) * 1e-3;
    target = start;
    for (int k = 0; k < 4; k++) begin
      step   = -closed_loop_gain(ratio, 0.5 * (start + target)) * (in - in_zero);
      target = start + step;
    end
    return target < floor_level ? floor_level : target;
  endfunction

  // ---------------------------------------------------------------------------
  // Single-pole settling with slew limit, 1 ns steps
  // ---------------------------------------------------------------------------

  real tau, rate, limit;

  initial out = 0.0;

  always #1 begin
    if (az) begin
      out = az_level;
    end else begin
      tau   = (1.0 + ratio) / (2.0 * PI * gbw);
      rate  = (settled_output() - out) / tau;
      limit = slew * 1e6;
      if (rate > limit)  rate = limit;
      if (rate < -limit) rate = -limit;
      out = out + rate * 1e-9;
    end
  end

endmodule
