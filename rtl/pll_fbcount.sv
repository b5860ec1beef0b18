// Feedback edge counter

module pll_fbcount (
  input  logic       fb,
  input  logic       fb_rst_n,
  input  logic       ref_clk,
  output logic [7:0] count
);

  logic [7:0] binary;
  logic [7:0] binary_next;
  logic [7:0] gray;
  logic [7:0] sample;
  logic [7:0] sync1;
  logic [7:0] sync2;

  assign binary_next = binary + 8'd1;

  // Count feedback edges in Gray code
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      binary <= 8'd0;
      gray   <= 8'd0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // Sample half a period from the feedback edges in lock
  always_ff @(negedge ref_clk)
    sample <= gray;

  // Synchronise to the reference, with no reset, so the count is valid when reset ends
  always_ff @(posedge ref_clk) begin
    sync1 <= sample;
    sync2 <= sync1;
  end

  // Convert Gray to binary
  always_comb
    for (int i = 0; i < 8; i++)
      count[i] = ^(sync2 >> i);

endmodule
