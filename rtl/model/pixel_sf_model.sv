// =============================================================================
// pixel_sf_model.sv: pixel source follower, gain and level shift
// =============================================================================

`timescale 1ns / 1ps

module pixel_sf_model (
  input  real fd,
  output real col
);

  real gain, fd_level, col_level;

  initial begin
    gain      = 0.85;
    fd_level  = 0.9;
    col_level = 2.3;
    void'($value$plusargs("pixel_gain=%f", gain));
    void'($value$plusargs("pixel_fd_level=%f", fd_level));
    void'($value$plusargs("pixel_col_level=%f", col_level));
  end

  always @(fd)
    col = col_level + gain * (fd - fd_level);

endmodule
