// Bias start-up
`timescale 1ns/1fs
module pll_bias (
  input  logic en,
  input  real  t_bias,
  input  logic preset,
  output logic ready
);

  integer generation = 0;

  initial ready = 1'b0;

  // Assert ready t_bias after en rises; a fall of en drops it at once
  always @(en) begin
    generation = generation + 1;
    ready = 1'b0;
    if (en === 1'b1) fork
      wait_ready(generation);
    join_none
  end

  // Take the bias as settled, as the loop bench's initial condition does
  always @(posedge preset) if (en === 1'b1) ready = 1'b1;

  task automatic wait_ready(input integer mine);
    #(t_bias * 1.0e9);
    if (mine == generation) ready = 1'b1;
  endtask

endmodule
