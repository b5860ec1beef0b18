// Reference clock
`timescale 1ns/1fs
module pll_reference (
  input  real  fref,
  input  real  t_first,
  input  real  stop_at,
  input  real  back_at,
  input  logic start,
  output logic ref_clk
);

  real period;
  real t_edge;

  initial ref_clk = 1'b0;

  // Keep every edge on the grid t_first + k / fref, so a return after a stop resumes on it
  always @(posedge start) begin
    period = 1.0 / fref;
    t_edge = t_first;
    forever begin
      #(pll_model_pkg::delay_to(t_edge, $realtime));
      if (!(t_edge >= stop_at && t_edge < back_at)) ref_clk = 1'b1;
      #(0.5 * period * 1.0e9);
      ref_clk = 1'b0;
      t_edge = t_edge + period;
    end
  end

endmodule
