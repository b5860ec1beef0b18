// Charge pump
`timescale 1ns/1fs
module pll_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [4:0] ndiv,
  input  logic [4:0] trim,
  input  logic       pre,
  input  logic       ready,
  input  real        iu,
  input  real        trim_step,
  input  real        src_mismatch,
  output real        i_pump,
  output real        i_sink,
  output real        i_source
);

  // Icp = N Iu sinks on up; the trimmed source feeds vctl on dn (fb leads, vctl rises)
  always @* begin
    i_sink   = (ready === 1'b1 && !$isunknown(ndiv)) ? ndiv * iu : 0.0;
    i_source = $isunknown(trim) ? 0.0 : i_sink * (1.0 + trim_step * (trim - 16.0) + src_mismatch);
    if (pre !== 1'b0)
      i_pump = 0.0;
    else
      i_pump = (dn === 1'b1 ? i_source : 0.0) - (up === 1'b1 ? i_sink : 0.0);
  end

endmodule
