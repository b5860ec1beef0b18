// Reset test of pll_ctrl

`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF_PERIOD = 10.0;
  localparam int  RESET_CYCLES = 8;
  localparam int  RUN_CYCLES = 8;

  logic       ref_clk;
  logic       rst_n;
  logic       fb;
  logic       pherr;
  logic       early;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [4:0] cfg_n;
  logic [3:0] cfg_band;
  logic [4:0] cfg_trim;
  logic [3:0] cfg_mode;
  logic [3:0] band;
  logic [4:0] trim;
  logic [4:0] ndiv;
  logic       pre;
  logic       en;
  logic       div_rstb;
  logic       lock;
  logic       ref_lost;
  logic [3:0] icp_scale;

  integer     unknown;

  pll_ctrl dut (.*);

  // Count the bits of a value that are x or z
  function automatic integer unknown_bits(input logic [7:0] value, input integer width);
    integer count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check(input string when);
    integer found;
    found = unknown_bits({4'd0, band}, 4) + unknown_bits({3'd0, trim}, 5) + unknown_bits({3'd0, ndiv}, 5)
            + unknown_bits({7'd0, pre}, 1) + unknown_bits({7'd0, en}, 1) + unknown_bits({7'd0, div_rstb}, 1)
            + unknown_bits({7'd0, lock}, 1) + unknown_bits({7'd0, ref_lost}, 1)
            + unknown_bits({4'd0, icp_scale}, 4);
    $display("reset_tb: %s: %0d unknown code and status bits (band %b trim %b ndiv %b pre %b en %b div_rstb %b lock %b ref_lost %b icp_scale %b)",
             when, found, band, trim, ndiv, pre, en, div_rstb, lock, ref_lost, icp_scale);
    unknown = unknown + found;

    // Read every address, with reg_addr changed between rising edges
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.5;
      found = unknown_bits(reg_rdata, 8);
      if (found != 0) $display("reset_tb: %s: address %0d reads %b", when, address, reg_rdata);
      unknown = unknown + found;
    end
    reg_addr = 4'd4;
  endtask

  // Reference and feedback, every input defined from the start
  initial begin
    ref_clk   = 1'b0;
    fb        = 1'b0;
    rst_n     = 1'b1;
    pherr     = 1'b0;
    early     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 4'd4;
    reg_wdata = 8'd0;
    cfg_n     = 5'd13;
    cfg_band  = 4'd7;
    cfg_trim  = 5'd16;
    cfg_mode  = 4'b1011;
    unknown   = 0;
  end

  always #(HALF_PERIOD) ref_clk = ~ref_clk;

  always @(ref_clk) fb <= #(0.2) ref_clk;

  // Assert reset, check, release, check
  initial begin
    $display("reset_tb: reset asserted");
    #1 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    @(posedge ref_clk) #1;
    check("in reset");

    @(negedge ref_clk) rst_n = 1'b1;
    $display("reset_tb: reset released");
    repeat (RUN_CYCLES) @(posedge ref_clk);
    @(posedge ref_clk) #1;
    check("after reset");

    $display("unknown_outputs = %0d", unknown);
    $display("reset_tb: done");
    $finish;
  end

endmodule
