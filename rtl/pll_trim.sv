// Pump trim by the arbiter

module pll_trim
  import pll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic [4:0] preset,
  input  logic       clear,
  input  logic       run,
  input  logic       early,
  output logic [4:0] trim,
  output logic       done,
  output logic       fail
);

  logic [4:0] code;
  logic [7:0] settle;
  logic [3:0] samples;
  logic [4:0] ones;
  logic [4:0] total;
  logic       last_up;
  logic       stepped;
  logic [1:0] reversals;
  logic       up;
  logic       down;
  logic       decide;
  logic       reversal;

  assign trim     = hold ? preset : code;
  assign total    = ones + {4'd0, early};
  assign decide   = run && !done && !fail && settle == 8'd0 && samples == 4'(TRIM_SAMPLES - 1);
  assign up       = total > 5'(TRIM_SAMPLES / 2);
  assign down     = total < 5'(TRIM_SAMPLES / 2);
  assign reversal = stepped && up != last_up;

  // Take the majority of the arbiter over each block of samples, the first after the loop settles
  always_ff @(posedge clk)
    if (!rst_n || !run || done || fail) begin
      settle  <= 8'(TRIM_START);
      samples <= 4'd0;
      ones    <= 5'd0;
    end else if (settle != 8'd0) begin
      settle <= settle - 8'd1;
    end else if (decide) begin
      samples <= 4'd0;
      ones    <= 5'd0;
      settle  <= (up || down) ? 8'(TRIM_SETTLE) : 8'd0;
    end else begin
      samples <= samples + 4'd1;
      ones    <= total;
    end

  // Step one code a decision: fb leading asks for more source current
  always_ff @(posedge clk)
    if (!rst_n || hold) begin
      code      <= preset;
      done      <= 1'b0;
      fail      <= 1'b0;
      last_up   <= 1'b0;
      stepped   <= 1'b0;
      reversals <= 2'd0;
    end else if (clear) begin
      done      <= 1'b0;
      fail      <= 1'b0;
      stepped   <= 1'b0;
      reversals <= 2'd0;
    end else if (decide) begin
      if (!up && !down)
        done <= 1'b1;
      else if ((up && code == 5'd31) || (down && code == 5'd0))
        fail <= 1'b1;
      else begin
        code    <= up ? code + 5'd1 : code - 5'd1;
        last_up <= up;
        stepped <= 1'b1;
        if (reversal) begin
          reversals <= reversals + 2'd1;
          if (reversals == 2'(TRIM_REVERSALS - 1)) done <= 1'b1;
        end
      end
    end

endmodule
