// Bring-up top
`timescale 1ns/1fs
module bringup_top (
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  output logic        ref_clk,
  output logic        rst_n,
  output logic        fb,
  output logic [3:0]  band,
  output logic [4:0]  trim,
  output logic [4:0]  ndiv,
  output logic        pre,
  output logic        lock,
  output logic        ref_lost,

  output logic [63:0] fref_bits,
  output logic [63:0] f_now_bits,
  output int          failures
);

  pll_model model ();

  // Drive the model's register port from the pins. The model's own write process stays
  // idle without +write_at, so these are the only writes after time 0.
  always @(reg_we or reg_addr or reg_wdata) begin
    model.reg_we    = reg_we;
    model.reg_addr  = reg_addr;
    model.reg_wdata = reg_wdata;
  end

  assign reg_rdata  = model.reg_rdata;
  assign ref_clk    = model.ref_clk;
  assign rst_n      = model.rst_n;
  assign fb         = model.fb;
  assign band       = model.band;
  assign trim       = model.trim;
  assign ndiv       = model.ndiv;
  assign pre        = model.pre;
  assign lock       = model.lock;
  assign ref_lost   = model.ref_lost;
  assign fref_bits  = $realtobits(model.fref);

  // Sample the ring's frequency and the assertion count on every reference edge. Verilator
  // 5.046 never re-evaluates a continuous assignment from f_now_bits, which the VCO writes
  // inside a forked task, so such a pin would hold its time-0 value.
  always @(model.ref_clk) begin
    f_now_bits = model.f_now_bits;
    failures   = model.failures;
  end

endmodule
