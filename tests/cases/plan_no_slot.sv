// Test input: a sequencer whose slot length is not set per gain
    slot_len     = 8'd68;
    transfer_len = gain_next ? 8'd80  : 8'd60;
