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

  localparam int SETTLE_MAX  = TRIM_SETTLE + 4 * TRIM_SETTLE_STEP;
  localparam int SETTLE_BITS = $clog2(SETTLE_MAX + 1);

  logic [4:0] code;
  logic [4:0] probe;
  logic [4:0] kept;
  logic       started;
  logic [SETTLE_BITS-1:0] settle;
  logic [3:0] samples;
  logic [4:0] ones;
  logic [4:0] total;
  logic       up;
  logic       down;
  logic       decide;
  logic [4:0] jump;

  assign trim   = hold ? preset : code;
  assign total  = ones + {4'd0, early};
  assign decide = run && started && !done && !fail && settle == '0 && samples == 4'(TRIM_SAMPLES - 1);
  assign up     = total > 5'(TRIM_SAMPLES / 2);
  assign down   = total < 5'(TRIM_SAMPLES / 2);
  assign kept   = up ? code : code & ~probe;
  assign jump   = code[4] ? code - 5'd16 : 5'd16 - code;

  // Settle longer after a larger step, because the phase error overshoots by a share of the step
  // and decays over tens of cycles: TRIM_SETTLE_STEP more for each doubling of the step. The
  // step into a trial is its probe bit, or the distance from the code in use to 16 for the first.
  function automatic logic [SETTLE_BITS-1:0] settle_for(input logic [4:0] step);
    if (step >= 5'd16)     return SETTLE_BITS'(TRIM_SETTLE + 4 * TRIM_SETTLE_STEP);
    else if (step >= 5'd8) return SETTLE_BITS'(TRIM_SETTLE + 3 * TRIM_SETTLE_STEP);
    else if (step >= 5'd4) return SETTLE_BITS'(TRIM_SETTLE + 2 * TRIM_SETTLE_STEP);
    else if (step >= 5'd2) return SETTLE_BITS'(TRIM_SETTLE + TRIM_SETTLE_STEP);
    else                   return SETTLE_BITS'(TRIM_SETTLE);
  endfunction

  // Settle after every code change, then count the arbiter's ones over a block of samples
  always_ff @(posedge clk)
    if (!rst_n || !run || !started || done || fail) begin
      settle  <= settle_for(jump);
      samples <= 4'd0;
      ones    <= 5'd0;
    end else if (settle != '0) begin
      settle <= settle - 1'b1;
    end else if (decide) begin
      samples <= 4'd0;
      ones    <= 5'd0;
      settle  <= settle_for(probe >> 1);
    end else begin
      samples <= samples + 4'd1;
      ones    <= total;
    end

  // Decide one bit a vote, most significant first: fb leading keeps the bit (more source current).
  // probe = 0 marks the extra vote at code 0, because the search never tries that code itself.
  always_ff @(posedge clk)
    if (!rst_n || hold) begin
      code    <= preset;
      probe   <= 5'b10000;
      started <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else if (clear) begin
      probe   <= 5'b10000;
      started <= 1'b0;
      done    <= 1'b0;
      fail    <= 1'b0;
    end else if (run && !started) begin
      code    <= 5'b10000;
      started <= 1'b1;
    end else if (decide) begin
      if (!up && !down)
        done <= 1'b1;
      else if (probe == 5'd0) begin
        done <= up;
        fail <= down;
      end else if (probe == 5'b00001) begin
        code  <= kept;
        probe <= 5'd0;
        if (up && code == 5'd31)
          fail <= 1'b1;
        else if (kept != 5'd0)
          done <= 1'b1;
      end else begin
        code  <= kept | (probe >> 1);
        probe <= probe >> 1;
      end
    end

endmodule
