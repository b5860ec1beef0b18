// Phase-frequency detector
`timescale 1ns/1fs
module pll_pfd (
  input  logic ref_clk,
  input  logic fb,
  input  logic preset,
  input  real  kpd,
  input  real  t_rst,
  input  real  pherr_threshold,
  output logic up,
  output logic dn,
  output logic pherr
);

  real    t_up, t_dn;
  logic   resetting;
  integer generation = 0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    pherr = 1'b0;
    resetting = 1'b0;
  end

  // Set up on ref and dn on fb; an edge inside the reset window is lost
  always @(posedge ref_clk) if (!up && !resetting) begin
    up = 1'b1;
    t_up = $realtime / 1.0e9;
    if (dn) start_reset();
  end

  always @(posedge fb) if (!dn && !resetting) begin
    dn = 1'b1;
    t_dn = $realtime / 1.0e9;
    if (up) start_reset();
  end

  // Clear both flops, as the loop bench's initial condition does
  always @(posedge preset) begin
    generation = generation + 1;
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
  end

  // Reset the lagging side t_rst after its edge and stretch the leading side by (kpd - 1) of the
  // lead, so the pulse-width difference is kpd times the phase difference
  task automatic start_reset();
    real lead, stretch;
    lead = (t_up < t_dn) ? t_dn - t_up : t_up - t_dn;
    stretch = (kpd - 1.0) * lead;
    if (stretch < -t_rst) stretch = -t_rst;
    resetting = 1'b1;
    fork
      clear(t_rst, t_up < t_dn, t_up >= t_dn, generation);
      clear(t_rst + stretch, t_up >= t_dn, t_up < t_dn, generation);
    join_none
  endtask

  task automatic clear(input real after, input logic clear_dn, input logic clear_up, input integer mine);
    #(after * 1.0e9);
    if (mine == generation) begin
      if (clear_dn) dn = 1'b0;
      if (clear_up) up = 1'b0;
      if (!up && !dn) resetting = 1'b0;
    end
  endtask

  // Flag a phase error: up OR dn sampled by one flop a delay after it rises; up OR dn is high for
  // the phase error plus the reset, so the delay t_rst + kpd * threshold flags either sign alike
  wire px = up | dn;

  always @(posedge px) fork
    sample();
  join_none

  task automatic sample();
    #((t_rst + kpd * pherr_threshold) * 1.0e9);
    pherr = up | dn;
  endtask

endmodule
