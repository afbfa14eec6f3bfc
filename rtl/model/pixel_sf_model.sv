// =============================================================================
// pixel_sf_model.sv: pixel source follower into the settling column
// =============================================================================

`timescale 1ns / 1ps

module pixel_sf_model (
  input  real  fd,
  input  logic az,
  output real  col
);

  real gain, fd_level, col_level;
  real settling, settling_tau;

  initial begin
    gain         = 0.85;
    fd_level     = 0.9;
    col_level    = 2.3;
    settling     = 0.0;
    settling_tau = 400e-9;
    void'($value$plusargs("pixel_gain=%f", gain));
    void'($value$plusargs("pixel_fd_level=%f", fd_level));
    void'($value$plusargs("pixel_col_level=%f", col_level));
    void'($value$plusargs("column_settling=%f", settling));
    void'($value$plusargs("column_tau=%f", settling_tau));
  end

  // ---------------------------------------------------------------------------
  // Column settling: COL sits dCOL above the follower's level up to the
  // autozero release and approaches it as dCOL exp(-(t - t_az) / tau) after
  // ---------------------------------------------------------------------------

  logic armed, released;
  real  released_at;

  initial begin
    armed       = 1'b0;
    released    = 1'b0;
    released_at = 0.0;
  end

  // az also falls from unknown at reset, which is no release
  always @(posedge az) armed = 1'b1;

  always @(negedge az)
    if (armed) begin
      armed       = 1'b0;
      released    = 1'b1;
      released_at = $realtime;
    end

  function automatic real column_excess();
    if (!released) return settling;
    return settling * $exp(-($realtime - released_at) * 1e-9 / settling_tau);
  endfunction

  // ---------------------------------------------------------------------------
  // COL = COL0 + g (FD - FD0) + excess, on every step of FD and every 1 ns
  // ---------------------------------------------------------------------------

  always @(fd)
    col = col_level + gain * (fd - fd_level) + column_excess();

  always #1
    col = col_level + gain * (fd - fd_level) + column_excess();

endmodule
