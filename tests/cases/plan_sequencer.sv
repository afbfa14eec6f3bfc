// Test input: the window lengths of a sequencer, as cms_sequencer.sv sets them
  always_comb begin
    setup_len    = gain_next ? 8'd130 : 8'd90;
    slot_len     = gain_next ? 8'd40  : 8'd25;
    transfer_len = gain_next ? 8'd70  : 8'd60;
  end
