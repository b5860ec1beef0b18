// PLL control logic

module pll_ctrl
  import pll_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       pherr,
  input  logic       early,

  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  input  logic [4:0] cfg_n,
  input  logic [3:0] cfg_band,
  input  logic [4:0] cfg_trim,
  input  logic [3:0] cfg_mode,

  output logic [3:0] band,
  output logic [4:0] trim,
  output logic [4:0] ndiv,
  output logic       pre,
  output logic       en,
  output logic       div_rstb,
  output logic       lock,
  output logic       ref_lost,
  output logic [3:0] icp_scale
);

  logic       rst_sync_n;
  logic       fb_rst_n;
  logic       pherr_s;
  logic       early_s;
  logic [7:0] fb_count;
  logic       ref_lost_event;

  logic       enable;
  logic       start;
  logic       start_in_acquire;
  logic       trim_en;
  logic       band_ovr;
  logic       trim_ovr;
  logic [4:0] ndiv_reg;
  logic [3:0] band_preset;
  logic [4:0] trim_preset;
  logic       n_changed;

  logic [3:0] seq_band;
  logic [4:0] seq_trim;
  logic       seq_pre;
  logic       seq_div_rstb;
  logic       seq_lock;
  logic       busy;
  logic       band_fail;
  logic       lock_lost;
  logic [7:0] count;
  logic       trim_run;
  logic       trim_clear;
  logic       idle;
  logic       trim_done;
  logic       trim_fail;

  logic       pre_q;
  logic       lock_q;

  // Release the reference side two edges after the fb counter, so the first window counts in full
  pll_reset_sync #(.STAGES(4)) ref_reset (.clk(ref_clk), .rst_n, .sync_n(rst_sync_n));
  pll_reset_sync #(.STAGES(2)) fb_reset  (.clk(fb),      .rst_n, .sync_n(fb_rst_n));

  // Sample the phase flag and the arbiter between pump pulses
  always_ff @(negedge ref_clk)
    if (!rst_sync_n) begin
      pherr_s <= 1'b0;
      early_s <= 1'b0;
    end else begin
      pherr_s <= pherr;
      early_s <= early;
    end

  pll_fbcount counter (
    .fb, .fb_rst_n, .ref_clk, .count(fb_count)
  );

  pll_watchdog watchdog (
    .ref_clk, .rst_n(rst_sync_n), .fb, .fb_rst_n, .ref_lost, .ref_lost_event
  );

  pll_regs regs (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .cfg_n, .cfg_band, .cfg_trim, .cfg_mode,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .lock(seq_lock), .cal_done(trim_done), .band_fail, .trim_fail, .busy,
    .lock_lost, .ref_lost(ref_lost_event), .count, .band(seq_band), .trim(seq_trim),
    .enable, .start, .start_in_acquire, .trim_en, .band_ovr, .trim_ovr,
    .ndiv(ndiv_reg), .band_preset, .trim_preset, .icp_scale, .n_changed
  );

  pll_seq seq (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .enable, .start, .start_in_acquire, .trim_en, .band_ovr, .trim_ovr, .band_preset, .n_changed,
    .fb_count, .pherr(pherr_s), .early(early_s), .ref_lost_event,
    .trim_done, .trim_fail, .trim_run, .trim_clear, .idle,
    .band(seq_band), .pre(seq_pre), .div_rstb(seq_div_rstb), .lock(seq_lock),
    .busy, .band_fail, .lock_lost, .count
  );

  pll_trim trimmer (
    .clk(ref_clk), .rst_n(rst_sync_n), .hold(idle || trim_ovr), .preset(trim_preset),
    .clear(trim_clear), .run(trim_run), .early(early_s),
    .trim(seq_trim), .done(trim_done), .fail(trim_fail)
  );

  // Change every code on the falling edge, away from the pump pulses. A start in acquire
  // runs the divider and holds pre low from the first falling edge in reset, so a preset
  // loop keeps its vctl and phase.
  always_ff @(negedge ref_clk)
    if (!rst_sync_n) begin
      band     <= cfg_band;
      trim     <= cfg_trim;
      ndiv     <= n_or_default(cfg_n);
      pre_q    <= !cfg_mode[2];
      en       <= cfg_mode[0];
      div_rstb <= cfg_mode[0] && cfg_mode[2];
      lock_q   <= 1'b0;
    end else begin
      band     <= seq_band;
      trim     <= seq_trim;
      ndiv     <= ndiv_reg;
      pre_q    <= seq_pre;
      en       <= enable;
      div_rstb <= seq_div_rstb;
      lock_q   <= seq_lock;
    end

  // Force pre and clear lock at once when the reference is lost, because the registers above stop
  assign pre  = pre_q || ref_lost;
  assign lock = lock_q && !ref_lost;

endmodule
