// =============================================================================
// cms_sequencer_cosim.sv: sequencer with flat ports for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps its pin lists onto each vector from the most significant bit
// down, so the SPICE instance lists the pins in the order of the bits below.
module cms_sequencer_cosim (
  input  wire [6:0]  controls,   // clk rst_n start order[1] order[0] gain64 transparent
  output wire [14:0] drives      // pix_rst pix_tx az cms[8:0] sample busy clamp
);

  cms_sequencer sequencer (
    .clk         (controls[6]),
    .rst_n       (controls[5]),
    .start       (controls[4]),
    .order       (controls[3:2]),
    .gain64      (controls[1]),
    .transparent (controls[0]),
    .pix_rst     (drives[14]),
    .pix_tx      (drives[13]),
    .az          (drives[12]),
    .cms         (drives[11:3]),
    .sample      (drives[2]),
    .busy        (drives[1]),
    .clamp       (drives[0])
  );

endmodule
