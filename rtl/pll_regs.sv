// Control and status registers

module pll_regs
  import pll_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,

  // Straps
  input  logic [4:0] cfg_n,
  input  logic [3:0] cfg_band,
  input  logic [4:0] cfg_trim,
  input  logic [3:0] cfg_mode,

  // Register port
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // Status sources
  input  logic       lock,
  input  logic       cal_done,
  input  logic       band_fail,
  input  logic       trim_fail,
  input  logic       busy,
  input  logic       lock_lost,
  input  logic       ref_lost,
  input  logic [7:0] count,
  input  logic [3:0] band,
  input  logic [4:0] trim,

  // Configuration
  output logic       enable,
  output logic       start,
  output logic       start_in_acquire,
  output logic       trim_en,
  output logic       band_ovr,
  output logic       trim_ovr,
  output logic [4:0] ndiv,
  output logic [3:0] band_preset,
  output logic [4:0] trim_preset,
  output logic [3:0] icp_scale,
  output logic       n_changed
);

  logic [5:0] ctrl;
  logic       lost_sticky;
  logic       ref_lost_sticky;
  logic       error_sticky;
  logic       write_error;
  logic [7:0] status;

  assign {band_ovr, trim_ovr} = {ctrl[4], ctrl[5]};
  assign {trim_en, start_in_acquire, start, enable} = ctrl[3:0];

  // Flag writes that are refused
  always_comb begin
    write_error = 1'b0;
    if (reg_we)
      case (reg_addr)
        ADDR_CTRL, ADDR_BAND, ADDR_TRIM, ADDR_STATUS, ADDR_COUNT, ADDR_ICPSCALE: write_error = 1'b0;
        ADDR_NDIV: write_error = !n_valid(reg_wdata);
        default:   write_error = 1'b1;
      endcase
  end

  // Load straps in reset, then take writes
  always_ff @(posedge clk)
    if (!rst_n) begin
      ctrl        <= {2'b00, cfg_mode};
      ndiv        <= n_or_default(cfg_n);
      band_preset <= cfg_band;
      trim_preset <= cfg_trim;
      icp_scale   <= 4'd0;
      n_changed   <= 1'b0;
    end else begin
      n_changed <= 1'b0;
      if (reg_we)
        case (reg_addr)
          ADDR_CTRL:     ctrl <= reg_wdata[5:0];
          ADDR_NDIV:
            if (n_valid(reg_wdata)) begin
              ndiv      <= reg_wdata[4:0];
              n_changed <= reg_wdata[4:0] != ndiv;
            end
          ADDR_BAND:     band_preset <= reg_wdata[3:0];
          ADDR_TRIM:     trim_preset <= reg_wdata[4:0];
          ADDR_ICPSCALE: icp_scale   <= reg_wdata[3:0];
          default: ;
        endcase
    end

  // Set sticky bits, an event winning over a clear in the same cycle
  always_ff @(posedge clk)
    if (!rst_n) begin
      lost_sticky     <= 1'b0;
      ref_lost_sticky <= 1'b0;
      error_sticky    <= !n_valid({3'b000, cfg_n});
    end else begin
      if (reg_we && reg_addr == ADDR_STATUS) begin
        if (reg_wdata[1]) lost_sticky     <= 1'b0;
        if (reg_wdata[2]) ref_lost_sticky <= 1'b0;
        if (reg_wdata[7]) error_sticky    <= 1'b0;
      end
      if (lock_lost || ref_lost) lost_sticky     <= 1'b1;
      if (ref_lost)              ref_lost_sticky <= 1'b1;
      if (write_error)           error_sticky    <= 1'b1;
    end

  assign status = {error_sticky, busy, trim_fail, band_fail, cal_done, ref_lost_sticky, lost_sticky, lock};

  // Read the addressed register
  always_comb
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {2'b00, ctrl};
      ADDR_NDIV:     reg_rdata = {3'b000, ndiv};
      ADDR_BAND:     reg_rdata = {4'b0000, band};
      ADDR_TRIM:     reg_rdata = {3'b000, trim};
      ADDR_STATUS:   reg_rdata = status;
      ADDR_COUNT:    reg_rdata = count;
      ADDR_ICPSCALE: reg_rdata = {4'b0000, icp_scale};
      default:       reg_rdata = 8'h00;
    endcase

endmodule
