// =============================================================================
// seq_tb.sv: sequencer and network model through six lines
// =============================================================================

`timescale 1ns / 1ps

module seq_tb;

  localparam real CYCLE = 20.0;
  localparam real VCM   = 0.70;
  localparam real GUARD = 0.30;
  localparam int  IDLE  = 20;

  // ---------------------------------------------------------------------------
  // Staircase, volts by slot
  // ---------------------------------------------------------------------------

  // The cms deck's rank pattern on a 17 mV grid. Any two levels differ by at
  // least 17 mV, so that at order 8 one sample dropped, repeated or moved by
  // half its weight shifts the result by more than 1 mV. Outside the slots
  // the input sits at GUARD, far from every level.
  real reset_levels  [8] = '{0.417, 0.485, 0.434, 0.519, 0.451, 0.502, 0.400, 0.468};
  real signal_levels [8] = '{0.624, 0.573, 0.607, 0.539, 0.658, 0.556, 0.641, 0.590};

  // ---------------------------------------------------------------------------
  // Sequencer and network
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic [1:0] order = 2'b01;
  logic       gain64 = 1'b0;
  logic       transparent = 1'b0;
  logic       pix_rst, pix_tx, az, sample, busy, clamp;
  logic [8:0] cms;
  real        in = GUARD;
  real        vcm = VCM;
  real        out;

  cms_sequencer sequencer (
    .clk, .rst_n, .start, .order, .gain64, .transparent,
    .pix_rst, .pix_tx, .az, .cms, .sample, .busy, .clamp
  );

  cms_net_model network (.s(cms), .in(in), .vcm(vcm), .out(out));

  always #(CYCLE / 2.0) clk = !clk;

  // ---------------------------------------------------------------------------
  // Event log
  // ---------------------------------------------------------------------------

  integer log;
  string  log_path;

  initial begin
    if (!$value$plusargs("log=%s", log_path)) log_path = "seq.log";
    log = $fopen(log_path, "w");
    if (log == 0) $fatal(1, "cannot write %s", log_path);
    $fdisplay(log, "clock %0.3f", CYCLE);
  end

  for (genvar k = 0; k <= 8; k++) begin : switch_log
    always @(cms[k]) $fdisplay(log, "edge s%0d %b %0.3f", k, cms[k], $realtime);
  end
  always @(busy) $fdisplay(log, "edge busy %b %0.3f", busy, $realtime);
  always @(clamp) $fdisplay(log, "edge clamp %b %0.3f", clamp, $realtime);

  // The ADC takes its sample as the strobe falls
  logic sample_before = 1'b0;

  always @(sample) begin
    $fdisplay(log, "edge sample %b %0.3f", sample, $realtime);
    if (sample_before === 1'b1 && sample === 1'b0)
      $fdisplay(log, "strobe %0.3f %0.6f %0.6f", $realtime, out, vcm);
    sample_before = sample;
  end

  // ---------------------------------------------------------------------------
  // One line
  // ---------------------------------------------------------------------------

  // Levels go in at the slot starts of the line windows, counted from the
  // clock edge that takes start, whatever the sequencer does.
  task automatic line(input int samples, input bit high_gain);
    int  setup, slot, transfer, length;
    real zero, begins;

    setup    = high_gain ? 130 : 90;
    slot     = high_gain ? 68  : 25;
    transfer = high_gain ? 80  : 60;
    length   = setup + 2 * samples * slot + transfer + (high_gain ? 20 : 15) + 40;

    @(negedge clk);
    order  = samples == 8 ? 2'b11 : samples == 4 ? 2'b10 : 2'b01;
    gain64 = high_gain;
    start  = 1'b1;
    @(posedge clk);
    zero = $realtime;
    $fdisplay(log, "line %0d %0d %0.3f", samples, high_gain ? 64 : 16, zero);
    @(negedge clk);
    start = 1'b0;

    for (int k = 0; k < 2 * samples; k++) begin
      begins = zero + CYCLE * (setup + k * slot + (k < samples ? 0 : transfer));
      if (k == samples) begin
        #(zero + CYCLE * (setup + samples * slot) - $realtime);
        in = GUARD;
      end
      #(begins - $realtime);
      if (k < samples) begin
        in = reset_levels[k];
        $fdisplay(log, "level reset %0d %0.6f %0.3f %0.3f", k, in, begins, begins + CYCLE * slot);
      end else begin
        in = signal_levels[k - samples];
        $fdisplay(log, "level signal %0d %0.6f %0.3f %0.3f", k - samples, in, begins, begins + CYCLE * slot);
      end
    end
    #(zero + CYCLE * (setup + 2 * samples * slot + transfer) - $realtime);
    in = GUARD;

    #(zero + CYCLE * (length + IDLE) - $realtime);
  endtask

  // ---------------------------------------------------------------------------
  // Lines
  // ---------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    line(8, 1'b1);
    line(2, 1'b0);
    line(4, 1'b1);
    line(8, 1'b0);
    line(2, 1'b1);
    line(4, 1'b0);

    $fdisplay(log, "end %0.3f", $realtime);
    $fclose(log);
    $finish;
  end

endmodule
