// =============================================================================
// cms_sequencer_cosim.sv: sequencer with flat ports for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps its pin lists onto each vector from the most significant bit
// down, so the SPICE instance lists the pins in the order of the bits below.
module cms_sequencer_cosim (
  input  wire [6:0]  controls,   // clk rst_n start order[1] order[0] gain64 transparent
  output wire [13:0] drives      // pix_rst pix_tx az cms[8:0] sample busy
);

  cms_sequencer sequencer (
    .clk         (controls[6]),
    .rst_n       (controls[5]),
    .start       (controls[4]),
    .order       (controls[3:2]),
    .gain64      (controls[1]),
    .transparent (controls[0]),
    .pix_rst     (drives[13]),
    .pix_tx      (drives[12]),
    .az          (drives[11]),
    .cms         (drives[10:2]),
    .sample      (drives[1]),
    .busy        (drives[0])
  );

endmodule
