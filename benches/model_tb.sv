// =============================================================================
// model_tb.sv: order-8 line of the chain model from a sense-node waveform
// =============================================================================

`timescale 1ns / 1ps

module model_tb;

  // ---------------------------------------------------------------------------
  // Schedule of the transistor line bench
  // ---------------------------------------------------------------------------

  real start_time, reset_release, vcm;
  string waveform;
  logic [1:0] order;
  logic gain64;

  initial begin
    start_time    = 4005.0;
    reset_release = 1000.0;
    vcm           = 0.7;
    waveform      = "fd.txt";
    order         = 2'b11;
    gain64        = 1'b1;
    void'($value$plusargs("start_ns=%f", start_time));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("waveform=%s", waveform));
    void'($value$plusargs("order=%d", order));
    void'($value$plusargs("gain64=%d", gain64));
  end

  // ---------------------------------------------------------------------------
  // Clock rising every 20 ns from 0, reset and start
  // ---------------------------------------------------------------------------

  logic clk, rst_n, start;
  logic       pix_rst, pix_tx, az, sample, busy, clamp;
  logic [8:0] cms;
  real        col, aout, x, out;

  initial begin
    clk = 1'b1;
    forever #10 clk = ~clk;
  end

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    #(reset_release) rst_n = 1'b1;
    #(start_time - reset_release) start = 1'b1;
    #20 start = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Sense node from the transistor run's table (time and volts a line)
  // ---------------------------------------------------------------------------

  real fd, when, level, fd_step;
  integer file, count;
  string header;
  logic stepped;

  // Without a waveform the sense node sits at +fd_level and falls by
  // +fd_step when the transfer pulse starts.
  initial begin
    fd      = 0.0;
    fd_step = 0.0;
    stepped = $value$plusargs("fd_step=%f", fd_step);
    if (stepped) begin
      fd = 0.9;
      void'($value$plusargs("pixel_fd_level=%f", fd));
    end
  end

  always @(posedge pix_tx)
    if (stepped)
      fd = fd - fd_step;

  initial if (!stepped) begin
    file = $fopen(waveform, "r");
    if (file == 0) begin
      $display("error: cannot read %s", waveform);
      $finish;
    end
    count = $fgets(header, file);
    while ($fscanf(file, "%f %f\n", when, level) == 2) begin
      if (when * 1e9 > $realtime)
        #(when * 1e9 - $realtime);
      fd = level;
    end
    $fclose(file);
  end

  // ---------------------------------------------------------------------------
  // Sequencer and chain
  // ---------------------------------------------------------------------------


  cms_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .order(order), .gain64(gain64),
    .transparent(1'b0), .pix_rst(pix_rst), .pix_tx(pix_tx), .az(az), .cms(cms),
    .sample(sample), .busy(busy), .clamp(clamp)
  );

  divshare_model chain (
    .fd(fd), .vcm(vcm), .az(az), .g64(gain64), .cms(cms),
    .col(col), .aout(aout), .x(x), .out(out)
  );

  // ---------------------------------------------------------------------------
  // Readings: amplifier output 10 ns ahead of each hold, result ahead of the
  // strobe
  // ---------------------------------------------------------------------------

  real aout_before, x_before;

  always @(posedge clk) begin
    #10;
    aout_before = aout;
    x_before    = x;
  end

  always @(negedge cms[1] or negedge cms[2] or negedge cms[3] or negedge cms[4] or negedge cms[5])
    if (cms[0] && busy)
      $display("hold %.1f ns aout %.6f", $realtime, aout_before);

  logic started = 1'b0;

  always @(posedge busy)
    started = 1'b1;

  always @(negedge sample) if (started) begin
    $display("model_result_v = %.9f", x_before - vcm);
    $display("model_output_v = %.9f", out);
    #1000 $finish;
  end

endmodule
