// =============================================================================
// seq_reset_tb.sv: unknown outputs of the sequencer around reset
// =============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real CYCLE = 20.0;

  // Every input is defined from time 0. The reset falls from x at time 0,
  // because an initialiser makes no edge for the flip-flops to see.
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic [1:0] order = 2'b01;
  logic       gain64 = 1'b0;
  logic       transparent = 1'b0;

  always #(CYCLE / 2.0) clk = !clk;

  // ---------------------------------------------------------------------------
  // Sequencer and its d_cosim wrapper, side by side
  // ---------------------------------------------------------------------------

  logic        pix_rst, pix_tx, az, sample, busy, clamp;
  logic [8:0]  cms;
  wire  [14:0] drives;

  cms_sequencer sequencer (
    .clk, .rst_n, .start, .order, .gain64, .transparent,
    .pix_rst, .pix_tx, .az, .cms, .sample, .busy, .clamp
  );

  cms_sequencer_cosim wrapper (
    .controls ({clk, rst_n, start, order, gain64, transparent}),
    .drives   (drives)
  );

  // ---------------------------------------------------------------------------
  // Unknown outputs at each sampled instant
  // ---------------------------------------------------------------------------

  integer unknowns  = 0;
  integer instants  = 0;
  integer reported  = 0;
  bit     sampling  = 1'b0;

  task automatic count(input string name, input logic [15:0] value, input int width);
    for (int k = 0; k < width; k++)
      if ($isunknown(value[k])) begin
        unknowns++;
        if (reported < 20) begin
          $display("unknown: %s[%0d] at %0.3f ns", name, k, $realtime);
          reported++;
        end
      end
  endtask

  task automatic inspect;
    instants++;
    count("pix_rst", 16'(pix_rst), 1);
    count("pix_tx", 16'(pix_tx), 1);
    count("az", 16'(az), 1);
    count("cms", 16'(cms), 9);
    count("sample", 16'(sample), 1);
    count("busy", 16'(busy), 1);
    count("clamp", 16'(clamp), 1);
    count("drives", 16'(drives), 15);
  endtask

  // Both clock phases, a quarter cycle after each edge
  always @(clk)
    if (sampling) begin
      #(CYCLE / 4.0);
      inspect();
    end

  // ---------------------------------------------------------------------------
  // Reset, idle, a line, and a reset in the middle of a line
  // ---------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    #1.0;
    sampling = 1'b1;
    inspect();
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    order  = 2'b01;
    gain64 = 1'b0;
    start  = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    repeat (330) @(negedge clk);

    order  = 2'b11;
    gain64 = 1'b1;
    start  = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    repeat (200) @(negedge clk);
    rst_n = 1'b0;
    repeat (8) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);

    sampling = 1'b0;
    if (instants < 1000) $fatal(1, "only %0d instants sampled", instants);
    $display("reset_instants = %0d", instants);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
