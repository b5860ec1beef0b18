// Bang-bang arbiter
`timescale 1ns/1fs
module pll_arbiter (
  input  logic ref_clk,
  input  logic fb,
  input  real  fref,
  input  real  arb_offset,
  output logic early
);

  real t_fb;
  real t_ref;

  initial begin
    early = 1'b0;
    t_fb = -1.0;
  end

  always @(posedge fb) t_fb = $realtime / 1.0e9;

  // Decide once any fb edge that could count has arrived: early = 1 when fb led ref by more than the offset
  always @(posedge ref_clk) begin
    t_ref = $realtime / 1.0e9;
    fork
      decide(t_ref);
    join_none
  end

  task automatic decide(input real t_sample);
    real lead;
    if (arb_offset < 0.0) #(-arb_offset * 1.0e9);
    lead = t_sample - t_fb;
    early = (t_fb >= 0.0 && lead > arb_offset && lead < 0.5 / fref);
  endtask

endmodule
