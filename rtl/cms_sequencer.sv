// =============================================================================
// cms_sequencer.sv: line sequencer of the CMS column readout
// =============================================================================

`timescale 1ns / 1ps

module cms_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [1:0] order,
  input  logic       gain64,
  input  logic       transparent,
  output logic       pix_rst,
  output logic       pix_tx,
  output logic       az,
  output logic [8:0] cms,
  output logic       sample,
  output logic       busy,
  output logic       clamp
);

  // ---------------------------------------------------------------------------
  // Line phases
  // ---------------------------------------------------------------------------

  typedef enum logic [2:0] {
    IDLE, SETUP, RESET, TRANSFER, SIGNAL, SUBTRACT, BUFFER
  } phase_t;

  phase_t     phase, phase_next;
  logic [7:0] tick, tick_next;
  logic [2:0] index, index_next;
  logic [1:0] order_q, order_next;
  logic       gain_q, gain_next;
  logic       start_q, transparent_q, launch;

  // Window lengths in cycles
  logic [7:0] setup_len, slot_len, transfer_len, subtract_len, az_len;
  logic [7:0] track_end, share_first;
  logic [2:0] last_index;

  localparam logic [7:0] RESET_LEN  = 8'd25;
  localparam logic [7:0] TX_LEN     = 8'd25;
  localparam logic [7:0] BUFFER_LEN = 8'd40;
  localparam logic [7:0] OUTPUT_GAP = 8'd2;

  assign launch = start && !start_q && phase == IDLE;

  always_comb begin
    gain_next  = launch ? gain64 : gain_q;
    order_next = launch ? order : order_q;
  end

  always_comb begin
    setup_len    = gain_next ? 8'd130 : 8'd90;
    slot_len     = gain_next ? 8'd68  : 8'd25;
    transfer_len = gain_next ? 8'd80  : 8'd60;
    subtract_len = gain_next ? 8'd20  : 8'd15;
    az_len       = gain_next ? 8'd100 : 8'd75;
    track_end    = gain_next ? 8'd56  : 8'd13;
    share_first  = track_end + 8'd3;
    case (order_next)
      2'b10:   last_index = 3'd3;
      2'b11:   last_index = 3'd7;
      default: last_index = 3'd1;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Phase and slot counters
  // ---------------------------------------------------------------------------

  always_comb begin
    phase_next = phase;
    tick_next  = tick + 8'd1;
    index_next = index;
    case (phase)
      IDLE: begin
        tick_next = 8'd0;
        if (launch) phase_next = SETUP;
      end
      SETUP:
        if (tick == setup_len - 8'd1) begin
          phase_next = RESET;
          tick_next  = 8'd0;
          index_next = 3'd0;
        end
      RESET, SIGNAL:
        if (tick == slot_len - 8'd1) begin
          tick_next  = 8'd0;
          index_next = index + 3'd1;
          if (index == last_index) begin
            index_next = 3'd0;
            if (phase == RESET) phase_next = TRANSFER;
            else                phase_next = SUBTRACT;
          end
        end
      TRANSFER:
        if (tick == transfer_len - 8'd1) begin
          phase_next = SIGNAL;
          tick_next  = 8'd0;
        end
      SUBTRACT:
        if (tick == subtract_len - 8'd1) begin
          phase_next = BUFFER;
          tick_next  = 8'd0;
        end
      BUFFER:
        if (tick == BUFFER_LEN - 8'd1) begin
          phase_next = IDLE;
          tick_next  = 8'd0;
        end
      default: begin
        phase_next = IDLE;
        tick_next  = 8'd0;
      end
    endcase
  end

  // ---------------------------------------------------------------------------
  // Binary sharing tree
  // ---------------------------------------------------------------------------

  // Sample k of a phase goes to capacitor target, then up to three shares,
  // each of capacitor n with n + 1 (0 = none). Capacitor 1 is C5 in the
  // signal phase.
  logic [2:0] target;
  logic [2:0] share [3];

  always_comb begin
    share[0] = 3'd0;
    share[1] = 3'd0;
    share[2] = 3'd0;
    case (index_next)
      3'd0: target = 3'd1;
      3'd1: begin target = 3'd2; share[0] = 3'd1; end
      3'd2: target = 3'd2;
      3'd3: begin target = 3'd3; share[0] = 3'd2; share[1] = 3'd1; end
      3'd4: target = 3'd2;
      3'd5: begin target = 3'd3; share[0] = 3'd2; end
      3'd6: target = 3'd3;
      default: begin target = 3'd4; share[0] = 3'd3; share[1] = 3'd2; share[2] = 3'd1; end
    endcase
  end

  function automatic logic [5:1] capacitor_bit(input logic [2:0] number, input logic signal_phase);
    capacitor_bit = '0;
    if (number == 3'd1 && signal_phase) capacitor_bit[5] = 1'b1;
    else if (number != 3'd0)            capacitor_bit[number] = 1'b1;
  endfunction

  // ---------------------------------------------------------------------------
  // Output decode, one cycle ahead of the registers
  // ---------------------------------------------------------------------------

  logic       in_slot, is_signal;
  logic [5:1] bus_next;
  logic       track_next;

  always_comb begin
    in_slot    = phase_next == RESET || phase_next == SIGNAL;
    is_signal  = phase_next == SIGNAL;
    track_next = in_slot && tick_next <= track_end;
    bus_next   = '0;
    if (in_slot && tick_next < track_end)
      bus_next = capacitor_bit(target, is_signal);
    for (int j = 0; j < 3; j++)
      if (in_slot && share[j] != 3'd0
          && (tick_next == share_first + 8'(3 * j) || tick_next == share_first + 8'(3 * j) + 8'd1))
        bus_next = bus_next | capacitor_bit(share[j], is_signal) | capacitor_bit(share[j] + 3'd1, is_signal);
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      tick          <= '0;
      index         <= '0;
      order_q       <= 2'b01;
      gain_q        <= 1'b0;
      start_q       <= 1'b0;
      transparent_q <= 1'b0;
      pix_rst       <= 1'b0;
      pix_tx        <= 1'b0;
      az            <= 1'b0;
      cms           <= 9'b0_1000_0000;
      sample        <= 1'b0;
      busy          <= 1'b0;
      clamp         <= 1'b0;
    end else begin
      phase         <= phase_next;
      tick          <= tick_next;
      index         <= index_next;
      order_q       <= order_next;
      gain_q        <= gain_next;
      start_q       <= start;
      transparent_q <= transparent;

      busy    <= phase_next != IDLE;
      pix_rst <= phase_next == SETUP && tick_next < RESET_LEN;
      az      <= phase_next == SETUP && tick_next < az_len;
      pix_tx  <= phase_next == TRANSFER && tick_next < TX_LEN;
      sample  <= phase_next == BUFFER;

      // The output clamp holds through the reset samples. It lets go one
      // cycle after the track switch opens on the last one and one cycle
      // before that slot's first share, well ahead of the transfer.
      clamp   <= phase_next == RESET
              && !(index_next == last_index && tick_next >= track_end + 8'd2);

      cms[0]   <= track_next || (phase_next == IDLE && transparent_q);
      cms[5:1] <= bus_next;

      // The subtraction switch opens at cycle 0 of a line and the output reset
      // closes two cycles later, so the two never overlap on the output node.
      if (launch)
        cms[6] <= 1'b0;
      else if (phase_next == SUBTRACT && tick_next == OUTPUT_GAP)
        cms[6] <= 1'b1;
      // From reset until the first subtraction the output reset stays closed
      // while idle, so the output node never floats up at power-up.
      cms[7] <= (phase_next == SETUP && tick_next >= OUTPUT_GAP)
             || phase_next == RESET || phase_next == TRANSFER || phase_next == SIGNAL
             || (phase_next == IDLE && !cms[6] && !transparent_q);
      cms[8] <= phase_next == IDLE && transparent_q;
    end
  end

endmodule
