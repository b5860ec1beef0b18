// Feedback divider
`timescale 1ns/1fs
module pll_divider (
  input  logic       ring,
  input  logic [4:0] ndiv,
  input  logic       rstb,
  input  logic       preset,
  input  int         preset_edges,
  input  real        div_fmax,
  output logic       fb
);

  integer count;
  integer modulus;
  real    t_last;
  real    t;

  initial begin
    fb = 1'b0;
    count = 0;
    modulus = 16;
    t_last = -1.0;
  end

  // Load N at the end of a cycle; an input edge closer than 1 / div_fmax to the last one is lost
  always @(posedge ring) begin
    t = $realtime / 1.0e9;
    if (t_last < 0.0 || t - t_last >= 1.0 / div_fmax) begin
      if (rstb !== 1'b1) begin
        count = 0;
        fb = 1'b0;
        if (!$isunknown(ndiv)) modulus = ndiv;
      end else if (count >= modulus - 1) begin
        count = 0;
        if (!$isunknown(ndiv)) modulus = ndiv;
        fb = 1'b1;
      end else begin
        count = count + 1;
        if (count == modulus / 2) fb = 1'b0;
      end
    end
    t_last = t;
  end

  // Let the ring edge numbered preset_edges from now end the cycle; the preset's phase jump is no miscount
  always @(posedge preset) if (preset_edges > 0) begin
    count = modulus - preset_edges;
    fb = 1'b0;
    t_last = -1.0;
  end

endmodule
