// Reset synchroniser

module pll_reset_sync #(
  parameter int STAGES = 2
) (
  input  logic clk,
  input  logic rst_n,
  output logic sync_n
);

  logic [STAGES-1:0] stages;

  // Assert at once, release after STAGES clock edges
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stages <= '0;
    else        stages <= {stages[STAGES-2:0], 1'b1};

  assign sync_n = stages[STAGES-1];

endmodule
