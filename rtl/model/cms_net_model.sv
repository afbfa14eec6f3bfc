// =============================================================================
// cms_net_model.sv: real-number model of the CMS network
// =============================================================================

`timescale 1ns / 1ps

module cms_net_model (
  input  logic [8:0] s,
  input  real        in,
  input  real        vcm,
  output real        out
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real HOLDER    = 1.0e-12;

  real    holder_attenuation = 1.0;
  real    holder_injection   = 0.0;
  real    bus_capacitance    = 0.0;
  real    temperature        = 300.0;
  integer noise_seed         = 0;
  integer seed;

  initial begin
    void'($value$plusargs("holder_attenuation=%f", holder_attenuation));
    void'($value$plusargs("holder_injection=%f", holder_injection));
    void'($value$plusargs("bus_capacitance=%f", bus_capacitance));
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("noise_seed=%d", noise_seed));
    seed = noise_seed;
  end

  // kT/C draw of a capacitance, 0 with the noise off
  function automatic real thermal(input real capacitance);
    if (noise_seed == 0) return 0.0;
    return $sqrt(BOLTZMANN * temperature / capacitance) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ---------------------------------------------------------------------------
  // Holders and share bus
  // ---------------------------------------------------------------------------

  real        held [1:5];
  real        bus;
  logic [8:0] closed;

  initial begin
    for (int k = 1; k <= 5; k++) held[k] = 0.0;
    bus    = 0.0;
    out    = 0.0;
    closed = '0;
  end

  always @(s or in or vcm) begin
    real charge, capacitance;
    int  joined;
    bit  share;

    // A holder that leaves the tracking bus keeps its sample and its kT/C.
    // After a share the draw was taken at the share itself.
    for (int k = 1; k <= 5; k++)
      if (closed[k] && s[k] !== 1'b1 && closed[0])
        held[k] = held[k] + thermal(HOLDER);

    if (s[0] === 1'b1) begin
      bus = in;
      for (int k = 1; k <= 5; k++)
        if (s[k] === 1'b1) held[k] = bus;
    end else begin
      share = 1'b0;
      for (int k = 1; k <= 5; k++)
        if (s[k] === 1'b1 && !closed[k]) share = 1'b1;
      if (share) begin
        charge      = bus_capacitance * bus;
        capacitance = bus_capacitance;
        joined      = 0;
        for (int k = 1; k <= 5; k++)
          if (s[k] === 1'b1) begin
            charge      = charge + HOLDER * held[k];
            capacitance = capacitance + HOLDER;
            joined++;
          end
        bus = charge / capacitance;
        if (joined >= 2) bus = bus + thermal(capacitance);
        for (int k = 1; k <= 5; k++)
          if (s[k] === 1'b1) held[k] = bus;
      end
    end

    // Output node: C5's far plate
    if (s[7] === 1'b1)
      out = vcm;
    else if (s[6] === 1'b1)
      out = vcm + holder_attenuation * (held[1] - held[5]) + holder_injection;
    else if (s[8] === 1'b1)
      out = bus;

    for (int k = 0; k <= 8; k++) closed[k] = s[k] === 1'b1;
  end

endmodule
