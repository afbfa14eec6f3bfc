// =============================================================================
// divshare_model.sv: real-number model of the readout chain
// =============================================================================

`timescale 1ns / 1ps

module divshare_model (
  input  real        fd,
  input  real        vcm,
  input  logic       az,
  input  logic       g64,
  input  logic [8:0] cms,
  output real        col,
  output real        aout,
  output real        x,
  output real        out
);

  pixel_sf_model   pixel  (.fd(fd), .az(az), .col(col));
  col_amp_model    amp    (.az(az), .g64(g64), .in(col), .out(aout));
  cms_net_model    net    (.s(cms), .in(aout), .vcm(vcm), .out(x));
  out_buffer_model buffer (.in(x), .out(out));

endmodule
