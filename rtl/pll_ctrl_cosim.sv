// PLL control for co-simulation

`timescale 1ns / 1ps

module pll_ctrl_cosim (
  input  logic [22:0] d_in,
  output logic [30:0] d_out
);

  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [4:0] ndiv;
  logic       pre;
  logic       en;
  logic       div_rstb;
  logic       lock;
  logic       ref_lost;
  logic [3:0] icp_scale;

  wire        ref_clk = d_in[22];
  wire        rst_n   = d_in[21];

  pll_ctrl ctrl (
    .ref_clk, .rst_n, .fb(d_in[20]), .pherr(d_in[19]), .early(d_in[18]),
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .cfg_mode(d_in[17:14]), .cfg_n(d_in[13:9]), .cfg_band(d_in[8:5]), .cfg_trim(d_in[4:0]),
    .band, .trim, .ndiv, .pre, .en, .div_rstb, .lock, .ref_lost, .icp_scale
  );

  assign d_out = {band, trim, ndiv, pre, en, div_rstb, lock, ref_lost, icp_scale, reg_rdata};

  // Register writes from a file of lines "cycle address value", cycles counted from reset release
  integer     file;
  integer     cycle;
  integer     fields;
  integer     next_cycle;
  logic [3:0] next_address;
  logic [7:0] next_value;
  string      path;

  initial begin
    file       = 0;
    cycle      = 0;
    next_cycle = -1;
    reg_we     = 1'b0;
    reg_addr   = 4'd4;
    reg_wdata  = 8'd0;
    // Take the file as +writes+PATH, because ngspice refuses an equals sign in sim_args
    if ($value$plusargs("writes+%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "pll_ctrl_cosim: cannot open %s", path);
      read_write();
    end
  end

  task automatic read_write;
    next_cycle = -1;
    fields = $fscanf(file, "%d %d %d\n", next_cycle, next_address, next_value);
    if (fields != 3) next_cycle = -1;
  endtask

  always @(posedge ref_clk or negedge rst_n)
    if (!rst_n) cycle <= 0;
    else        cycle <= cycle + 1;

  // Drive a write for the next rising edge, otherwise read STATUS
  always @(negedge ref_clk) begin
    reg_we    <= 1'b0;
    reg_addr  <= 4'd4;
    reg_wdata <= 8'd0;
    if (next_cycle >= 0 && next_cycle == cycle + 1) begin
      reg_we    <= 1'b1;
      reg_addr  <= next_address;
      reg_wdata <= next_value;
      read_write();
    end
  end

endmodule
