// Mid-window source
`timescale 1ns/1fs
module pll_vmid (
  input  logic pre,
  input  logic ready,
  input  real  vmid,
  input  real  r_vmid,
  output real  g_pre,
  output real  v_pre
);

  // Thevenin source onto vctl: the buffer's output resistance in series with the pre switch
  always @* begin
    v_pre = vmid;
    g_pre = (pre === 1'b1 && ready === 1'b1) ? 1.0 / r_vmid : 0.0;
  end

endmodule
