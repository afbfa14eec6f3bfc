// =============================================================================
// out_buffer_model.sv: output follower, gain and level shift
// =============================================================================

`timescale 1ns / 1ps

module out_buffer_model (
  input  real in,
  output real out
);

  real gain, shift;

  initial begin
    gain  = 1.0;
    shift = 1.0;
    void'($value$plusargs("buffer_gain=%f", gain));
    void'($value$plusargs("buffer_shift=%f", shift));
  end

  always @(in)
    out = shift + gain * in;

endmodule
