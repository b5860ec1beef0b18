// PLL loop model
`timescale 1ns/1fs
module pll_model;

  // Parameters from +params
  real fref, kpd, t_rst, pherr_threshold, iu, trim_step, src_mismatch, r_lpf, c1, c2;
  real vmid, r_vmid, vlo, vhi, arb_offset, div_fmax, t_bias, vdd;
  pll_model_pkg::curve_t clamp_curve = '0;
  int  clamp_points = 0;

  // Run settings from plusargs
  integer n_set, cfg_mode_set, cfg_band_set, cfg_trim_set, seed, write_addr_set, write_data_set;
  real    vctl0, vc1_0, phase0, tstop, ref_stop_at, ref_back_at, ring_scale, write_at, t_release;
  logic   has_phase0;
  string  out_path;
  integer out_fd;

  // Logic ports
  logic       rst_n, reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata, status;
  logic [4:0] cfg_n, cfg_trim;
  logic [3:0] cfg_band, cfg_mode, icp_scale;
  logic [3:0] band;
  logic [4:0] trim, ndiv;
  logic       pre, en, div_rstb, lock, ref_lost;

  // Loop signals
  logic ref_clk, fb, up, dn, pherr, early, ring, ready, preset, ring_preset, start;
  real  ring_phase, f_now;
  int   ring_edges;
  real  i_pump, i_sink, i_source, g_pre, v_pre;
  logic [63:0] ring_phase_bits, f_now_bits, kvco_bits;
  logic [63:0] warm_bits = 64'd0;
  pll_model_pkg::segment_t segment;
  int   table_error;

  always @* f_now = $bitstoreal(f_now_bits);

  integer failures = 0;
  integer param_error = 0;

  pll_reference reference (.fref(fref), .t_first(5.0e-9), .stop_at(ref_stop_at), .back_at(ref_back_at),
                           .start(start), .ref_clk(ref_clk));
  pll_ctrl ctrl (.ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .pherr(pherr), .early(early),
                 .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
                 .cfg_n(cfg_n), .cfg_band(cfg_band), .cfg_trim(cfg_trim), .cfg_mode(cfg_mode),
                 .band(band), .trim(trim), .ndiv(ndiv), .pre(pre), .en(en), .div_rstb(div_rstb),
                 .lock(lock), .ref_lost(ref_lost), .icp_scale(icp_scale));
  pll_bias bias (.en(en), .t_bias(t_bias), .preset(ring_preset), .ready(ready));
  pll_vmid mid (.pre(pre), .ready(ready), .vmid(vmid), .r_vmid(r_vmid), .g_pre(g_pre), .v_pre(v_pre));
  pll_pfd pfd (.ref_clk(ref_clk), .fb(fb), .preset(preset), .kpd(kpd), .t_rst(t_rst), .pherr_threshold(pherr_threshold),
               .up(up), .dn(dn), .pherr(pherr));
  pll_pump pump (.up(up), .dn(dn), .ndiv(ndiv), .trim(trim), .pre(pre), .ready(ready), .iu(iu),
                 .trim_step(trim_step), .src_mismatch(src_mismatch), .i_pump(i_pump), .i_sink(i_sink),
                 .i_source(i_source));
  pll_filter filter (.r_lpf(r_lpf), .c1(c1), .c2(c2), .clamp_curve(clamp_curve), .clamp_points(clamp_points),
                     .clamp_on(ready), .i_pump(i_pump), .g_pre(g_pre), .v_pre(v_pre), .preset(preset), .v_preset(vctl0),
                     .v1_preset(vc1_0), .segment(segment));
  pll_vco vco (.band(band), .ring_scale(ring_scale), .warm(warm_bits), .segment(segment), .preset(ring_preset),
               .preset_phase(ring_phase_bits), .ring(ring), .f_now(f_now_bits), .kvco_now(kvco_bits),
               .table_error(table_error));
  pll_divider divider (.ring(ring), .ndiv(ndiv), .rstb(div_rstb), .preset(ring_preset),
                       .preset_edges(ring_edges), .div_fmax(div_fmax), .fb(fb));
  pll_arbiter arbiter (.ref_clk(ref_clk), .fb(fb), .fref(fref), .arb_offset(arb_offset), .early(early));

  function automatic real vctl_at(input real t);
    return pll_model_pkg::segment_at(segment, t);
  endfunction

  // Count a failed assertion; its $error is given for the first 20 only
  function automatic logic counted();
    failures = failures + 1;
    if (failures == 21) $display("further assertion messages suppressed");
    return failures <= 20;
  endfunction

  // Read the parameter file
  localparam real UNSET = -1.0e300;
  localparam real LOCK_MARGIN = 1.1;

  task automatic missing(input string key);
    $display("error: parameter %s missing", key);
    param_error = 1;
  endtask

  // Clamp curve points: clamp_lo_vK, clamp_lo_iK, clamp_hi_vK, clamp_hi_iK (K = 0 .. 7), current into vctl
  real        clamp_lo_v [0:7], clamp_lo_i [0:7], clamp_hi_v [0:7], clamp_hi_i [0:7];
  logic [7:0] clamp_lo_v_set, clamp_lo_i_set, clamp_hi_v_set, clamp_hi_i_set;

  task automatic clamp_key(input string key, input real value, output logic known);
    known = 1'b0;
    for (int k = 0; k < 8; k++) begin
      if (key == $sformatf("clamp_lo_v%0d", k)) begin clamp_lo_v[k] = value; clamp_lo_v_set[k] = 1'b1; known = 1'b1; end
      if (key == $sformatf("clamp_lo_i%0d", k)) begin clamp_lo_i[k] = value; clamp_lo_i_set[k] = 1'b1; known = 1'b1; end
      if (key == $sformatf("clamp_hi_v%0d", k)) begin clamp_hi_v[k] = value; clamp_hi_v_set[k] = 1'b1; known = 1'b1; end
      if (key == $sformatf("clamp_hi_i%0d", k)) begin clamp_hi_i[k] = value; clamp_hi_i_set[k] = 1'b1; known = 1'b1; end
    end
  endtask

  // Join both clamps into one curve: vctl rising, current never rising, low clamp sourcing, high sinking
  task automatic clamp_join();
    integer count_lo, count_hi, k;
    real v_last, i_last;
    logic bad;
    pll_model_pkg::curve_t curve;
    count_lo = 0;
    while (count_lo < 8 && clamp_lo_v_set[count_lo] && clamp_lo_i_set[count_lo]) count_lo = count_lo + 1;
    count_hi = 0;
    while (count_hi < 8 && clamp_hi_v_set[count_hi] && clamp_hi_i_set[count_hi]) count_hi = count_hi + 1;
    if (count_lo < 2 || count_hi < 2 || clamp_lo_v_set != clamp_lo_i_set || clamp_hi_v_set != clamp_hi_i_set
        || clamp_lo_v_set != (8'd1 << count_lo) - 8'd1 || clamp_hi_v_set != (8'd1 << count_hi) - 8'd1) begin
      $display("error: the clamp curve needs at least two points a clamp, each with v and i, numbered from 0");
      param_error = 1;
      return;
    end
    // Build the curve aside: the filter runs without clamps until it is whole and checked
    curve = '0;
    bad = 1'b0;
    for (k = 0; k < count_lo; k = k + 1) begin
      if (!(clamp_lo_i[k] >= 0.0 && clamp_lo_v[k] == clamp_lo_v[k])) bad = 1'b1;
      curve = pll_model_pkg::curve_put(curve, k, clamp_lo_v[k], clamp_lo_i[k]);
    end
    for (k = 0; k < count_hi; k = k + 1) begin
      if (!(clamp_hi_i[k] <= 0.0 && clamp_hi_v[k] == clamp_hi_v[k])) bad = 1'b1;
      curve = pll_model_pkg::curve_put(curve, count_lo + k, clamp_hi_v[k], clamp_hi_i[k]);
    end
    for (k = 1; k < count_lo + count_hi; k = k + 1) begin
      v_last = pll_model_pkg::curve_v(curve, k - 1);
      i_last = pll_model_pkg::curve_i(curve, k - 1);
      if (!(pll_model_pkg::curve_v(curve, k) > v_last && pll_model_pkg::curve_i(curve, k) <= i_last)) bad = 1'b1;
    end
    if (bad) begin
      $display("error: the clamp curve is not rising in vctl with a current that never rises");
      param_error = 1;
    end else begin
      clamp_curve = curve;
      clamp_points = count_lo + count_hi;
    end
  endtask

  task automatic read_params(input string plusarg);
    string  path, line, key;
    integer fd, items;
    real    value;
    logic   known;
    if (!$value$plusargs({plusarg, "=%s"}, path)) begin
      $display("error: no +%s= file", plusarg);
      param_error = 1;
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", path);
      param_error = 1;
      return;
    end
    pherr_threshold = 0.95e-9;
    fref = UNSET;
    kpd = UNSET;
    t_rst = UNSET;
    iu = UNSET;
    trim_step = UNSET;
    src_mismatch = UNSET;
    r_lpf = UNSET;
    c1 = UNSET;
    c2 = UNSET;
    vmid = UNSET;
    r_vmid = UNSET;
    vlo = UNSET;
    vhi = UNSET;
    arb_offset = UNSET;
    div_fmax = UNSET;
    t_bias = UNSET;
    vdd = UNSET;
    clamp_lo_v_set = '0;
    clamp_lo_i_set = '0;
    clamp_hi_v_set = '0;
    clamp_hi_i_set = '0;
    while (!$feof(fd)) begin
      line = "";
      items = $fgets(line, fd);
      key = "";
      items = $sscanf(line, "%s %g", key, value);
      if (items >= 1 && key.substr(0, 0) != "#") begin
        if (items != 2) begin
          $display("error: %s: no value in line: %s", path, line);
          param_error = 1;
        end else begin
          if (key == "fref") fref = value;
          else if (key == "kpd") kpd = value;
          else if (key == "t_rst") t_rst = value;
          else if (key == "pherr_threshold") pherr_threshold = value;
          else if (key == "iu") iu = value;
          else if (key == "trim_step") trim_step = value;
          else if (key == "src_mismatch") src_mismatch = value;
          else if (key == "r_lpf") r_lpf = value;
          else if (key == "c1") c1 = value;
          else if (key == "c2") c2 = value;
          else if (key == "vmid") vmid = value;
          else if (key == "r_vmid") r_vmid = value;
          else if (key == "vlo") vlo = value;
          else if (key == "vhi") vhi = value;
          else if (key == "arb_offset") arb_offset = value;
          else if (key == "div_fmax") div_fmax = value;
          else if (key == "t_bias") t_bias = value;
          else if (key == "vdd") vdd = value;
          else begin
            clamp_key(key, value, known);
            if (!known) begin
              $display("error: %s: unknown key %s", path, key);
              param_error = 1;
            end
          end
        end
      end
    end
    $fclose(fd);
    if (fref == UNSET) missing("fref");
    if (kpd == UNSET) missing("kpd");
    if (t_rst == UNSET) missing("t_rst");
    if (iu == UNSET) missing("iu");
    if (trim_step == UNSET) missing("trim_step");
    if (src_mismatch == UNSET) missing("src_mismatch");
    if (r_lpf == UNSET) missing("r_lpf");
    if (c1 == UNSET) missing("c1");
    if (c2 == UNSET) missing("c2");
    if (vmid == UNSET) missing("vmid");
    if (r_vmid == UNSET) missing("r_vmid");
    if (vlo == UNSET) missing("vlo");
    if (vhi == UNSET) missing("vhi");
    if (arb_offset == UNSET) missing("arb_offset");
    if (div_fmax == UNSET) missing("div_fmax");
    if (t_bias == UNSET) missing("t_bias");
    if (vdd == UNSET) missing("vdd");
    clamp_join();
  endtask

  task automatic read_plusargs();
    real value;
    if (!$value$plusargs("n=%d", n_set)) n_set = 13;
    if (!$value$plusargs("cfg_mode=%d", cfg_mode_set)) cfg_mode_set = 3;
    if (!$value$plusargs("cfg_band=%d", cfg_band_set)) cfg_band_set = 8;
    if (!$value$plusargs("cfg_trim=%d", cfg_trim_set)) cfg_trim_set = 16;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("vctl0=%g", vctl0)) vctl0 = vdd;
    if (!$value$plusargs("vc1_0=%g", vc1_0)) vc1_0 = vctl0;
    has_phase0 = $value$plusargs("phase0=%g", phase0);
    if (!$value$plusargs("tstop=%g", tstop)) tstop = 25.0e-6;
    if (!$value$plusargs("ref_stop_at=%g", ref_stop_at)) ref_stop_at = 1.0;
    if (!$value$plusargs("ref_back_at=%g", ref_back_at)) ref_back_at = 1.0;
    if (!$value$plusargs("ring_scale=%g", ring_scale)) ring_scale = 1.0;
    if (!$value$plusargs("write_at=%g", write_at)) write_at = -1.0;
    if (!$value$plusargs("write_addr=%d", write_addr_set)) write_addr_set = 1;
    if (!$value$plusargs("write_data=%d", write_data_set)) write_data_set = n_set;
    if (!$value$plusargs("out=%s", out_path)) out_path = "";
  endtask

  // Power up: straps held in reset for five reference cycles, then released. The seed sets the ring's
  // starting phase by a golden-ratio step, the same in every simulator.
  initial begin
    start = 1'b0;
    preset = 1'b0;
    ring_preset = 1'b0;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = 4'd4;
    reg_wdata = 8'd0;
    read_ends();
    read_plusargs();

    // Wait for the VCO to read its table
    #0.5;
    if (param_error || table_error) begin
      $display("failures = -1");
      $fatal(1, "model inputs unreadable");
    end
    cfg_n = n_set;
    cfg_band = cfg_band_set;
    cfg_trim = cfg_trim_set;
    cfg_mode = cfg_mode_set;
    if (out_path != "") begin
      out_fd = $fopen(out_path, "w");
      if (out_fd == 0) $fatal(1, "cannot write %s", out_path);
      $fdisplay(out_fd, "# t_ref_s phase_error_s vctl band trim lock pre");
    end
    t_release = 5.0e-9 + 5.0 / fref + 0.5 / fref;
    #1 preset = 1'b1;
    #1 preset = 1'b0;
    ring_phase = seed * 0.6180339887 - $floor(seed * 0.6180339887);
    ring_phase_bits = $realtobits(ring_phase);
    ring_edges = 0;
    ring_preset = 1'b1;
    #1 ring_preset = 1'b0;
    start = 1'b1;
    #(pll_model_pkg::delay_to(t_release, $realtime));
    rst_n = 1'b1;
  end

  // Place the ring so that fb rises phase0 after the fourth reference edge past reset: preset vctl
  // and clear the PFD 2 ns before that edge or the fb edge, whichever is first, then set the ring's
  // phase and the divider's count from f(vctl0), which holds until then
  real t_target, t_preset, edges_ahead;
  initial begin
    #4;
    if (has_phase0) begin
      t_target = 5.0e-9 + 9.0 / fref + phase0;
      t_preset = ((phase0 > 0.0) ? t_target - phase0 : t_target) - 2.0e-9;
      #(pll_model_pkg::delay_to(t_preset - 1.0e-12, $realtime));
      assert (div_rstb === 1'b1)
      else if (counted()) $error("%0.3f us: phase preset: the divider is still in reset", $realtime / 1.0e3);
      preset = 1'b1;
      #0.0005 preset = 1'b0;
      #(pll_model_pkg::delay_to(t_preset, $realtime));
      edges_ahead = f_now * (t_target - t_preset);
      ring_edges = $rtoi($ceil(edges_ahead));
      ring_phase = ring_edges - edges_ahead;
      ring_phase_bits = $realtobits(ring_phase);
      ring_preset = 1'b1;
      #0.0005 ring_preset = 1'b0;
    end
  end

  // Write one register on a reference falling edge
  initial begin
    #3;
    if (write_at >= 0.0) begin
      #(pll_model_pkg::delay_to(write_at, $realtime));
      @(negedge ref_clk);
      reg_addr = write_addr_set;
      reg_wdata = write_data_set;
      reg_we = 1'b1;
      @(negedge ref_clk);
      reg_we = 1'b0;
      reg_addr = 4'd4;
    end
  end

  always @(reg_rdata or reg_addr) if (reg_addr == 4'd4) status = reg_rdata;

  // Per-cycle record: phase error = t(fb) - t(ref) of the nearest fb edge within half a period
  real    t_ref_rise, t_fb_rise, t_fb_before, record_vctl, phase_error;
  real    window_error [0:47];
  integer window_edges [0:47];
  integer cycle = 0;
  integer fb_edges_in_cycle = 0;
  logic [3:0] record_band;
  logic [4:0] record_trim;
  logic       record_lock, record_pre;

  initial begin
    t_ref_rise = -1.0;
    t_fb_rise = -1.0;
  end

  always @(posedge fb) begin
    t_fb_rise = $realtime / 1.0e9;
    fb_edges_in_cycle = fb_edges_in_cycle + 1;
  end

  always @(posedge ref_clk) begin
    t_ref_rise = $realtime / 1.0e9;
    t_fb_before = t_fb_rise;
    record_vctl = vctl_at(t_ref_rise);
    record_band = band;
    record_trim = trim;
    record_lock = lock;
    record_pre = pre;
  end

  // Count fb edges from one reference falling edge to the next, a window centred on the rising edge
  always @(negedge ref_clk) if (t_ref_rise >= 0.0 && rst_n === 1'b1) begin
    real early_error, late_error;
    early_error = (t_fb_before >= 0.0) ? t_fb_before - t_ref_rise : -1.0;
    late_error = (t_fb_rise >= t_ref_rise && t_fb_rise != t_fb_before) ? t_fb_rise - t_ref_rise : 1.0;
    if (-early_error <= late_error && -early_error < 0.5 / fref) phase_error = early_error;
    else if (late_error < 0.5 / fref) phase_error = late_error;
    else phase_error = 1.0;
    window_error[cycle % 48] = phase_error;
    window_edges[cycle % 48] = fb_edges_in_cycle;
    fb_edges_in_cycle = 0;
    cycle = cycle + 1;
    if (out_path != "") begin
      if (phase_error < 1.0)
        $fdisplay(out_fd, "%.6e %.6e %.6f %0d %0d %0d %0d", t_ref_rise, phase_error, record_vctl,
                  record_band, record_trim, record_lock, record_pre);
      else
        $fdisplay(out_fd, "%.6e nan %.6f %0d %0d %0d %0d", t_ref_rise, record_vctl,
                  record_band, record_trim, record_lock, record_pre);
    end
  end

  // Check lock: when it rises, the 40 cycles before it had one fb edge each and met the phase flag's
  // threshold; the last two cycles are left out because the logic sees them through its samplers
  real lock_rise_at = -1.0;
  always @(posedge lock) begin
    integer k, bad, index;
    lock_rise_at = $realtime / 1.0e9;
    bad = 0;
    if (cycle < 48) bad = 1;
    else for (k = 3; k < 43; k = k + 1) begin
      index = (cycle - k + 48) % 48;
      if (window_edges[index] != 1 || window_error[index] > LOCK_MARGIN * pherr_threshold
          || window_error[index] < -LOCK_MARGIN * pherr_threshold) bad = bad + 1;
    end
    assert (bad == 0)
    else if (counted()) $error("%0.3f us: lock rose with %0d of the 40 cycles before it off count or phase",
                               $realtime / 1.0e3, bad);
  end

  // Check vctl inside the window while locked
  always @(posedge ref_clk) if (lock === 1'b1) begin
    assert (record_vctl >= vlo - 1.0e-3 && record_vctl <= vhi + 1.0e-3)
    else if (counted()) $error("%0.3f us: vctl %0.3f V outside [%0.2f, %0.2f] while locked", $realtime / 1.0e3,
                               record_vctl, vlo, vhi);
  end

  // Check for unknown logic outputs once reset is released
  always @(negedge ref_clk) if (rst_n === 1'b1) begin
    assert (!$isunknown({band, trim, ndiv, pre, en, div_rstb, lock, ref_lost, reg_rdata}))
    else if (counted())
      $error("%0.3f us: unknown logic output after reset: band %b trim %b ndiv %b pre %b en %b div_rstb %b lock %b ref_lost %b status %b",
             $realtime / 1.0e3, band, trim, ndiv, pre, en, div_rstb, lock, ref_lost, reg_rdata);
  end

  // Check that no code changes within 2 ns of a reference rising edge
  real t_code_change = -1.0;
  always @(band or trim or ndiv or pre) if (rst_n === 1'b1) begin
    t_code_change = $realtime / 1.0e9;
    assert (!(t_ref_rise >= 0.0 && t_code_change - t_ref_rise < 2.0e-9))
    else if (counted()) $error("%0.3f us: code change %0.3f ns after a reference rising edge", $realtime / 1.0e3,
                               (t_code_change - t_ref_rise) * 1.0e9);
  end
  always @(posedge ref_clk)
    assert (!(t_code_change >= 0.0 && $realtime / 1.0e9 - t_code_change < 2.0e-9))
    else if (counted()) $error("%0.3f us: code change %0.3f ns before a reference rising edge", $realtime / 1.0e3,
                               ($realtime / 1.0e9 - t_code_change) * 1.0e9);

  // Time the last trim from STATUS: lock and busy mark the trim state, done or fail its result
  integer trim_count = 0;
  integer trim_cycles = -1;
  logic   trim_seen = 1'b0;
  always @(negedge ref_clk) if (rst_n === 1'b1) begin
    if (trim_seen) trim_count = trim_count + 1;
    if (status[0] === 1'b1 && status[6] === 1'b1 && !trim_seen) begin
      trim_seen = 1'b1;
      trim_count = 0;
      trim_cycles = -1;
    end
    if (trim_seen && (status[3] === 1'b1 || status[5] === 1'b1)) begin
      trim_seen = 1'b0;
      trim_cycles = trim_count;
    end
    if (status[0] !== 1'b1) trim_seen = 1'b0;
  end

  // Warm-up while locked: from warm_at, the block figures, the clamp curve and the ring's table move
  // from the +params end to the +params_warm end on a straight line, in WARM_STEPS equal steps over
  // warm_time. fref, vdd, t_bias and pherr_threshold stay at their +params values.
  localparam int MOVING = 14;
  localparam int WARM_STEPS = 100;
  logic   has_warm = 1'b0;
  real    warm_at = -1.0, warm_time = 5.0e-6, warm_weight = 0.0;
  real    cold_figure [0:MOVING-1], warm_figure [0:MOVING-1];
  pll_model_pkg::curve_t cold_curve, warm_curve;
  int     warm_points = 0;

  // Moving figures by index
  function automatic real figure(input int k);
    case (k)
      0: return kpd;
      1: return t_rst;
      2: return iu;
      3: return trim_step;
      4: return src_mismatch;
      5: return r_lpf;
      6: return c1;
      7: return c2;
      8: return vmid;
      9: return r_vmid;
      10: return vlo;
      11: return vhi;
      12: return arb_offset;
      default: return div_fmax;
    endcase
  endfunction

  task automatic set_figure(input int k, input real value);
    case (k)
      0: kpd = value;
      1: t_rst = value;
      2: iu = value;
      3: trim_step = value;
      4: src_mismatch = value;
      5: r_lpf = value;
      6: c1 = value;
      7: c2 = value;
      8: vmid = value;
      9: r_vmid = value;
      10: vlo = value;
      11: vhi = value;
      12: arb_offset = value;
      default: div_fmax = value;
    endcase
  endtask

  // Read the warm end first, when there is one, so that the run starts from +params
  task automatic read_ends();
    has_warm = $test$plusargs("params_warm=");
    if (has_warm) begin
      read_params("params_warm");
      for (int k = 0; k < MOVING; k++) warm_figure[k] = figure(k);
      warm_curve = clamp_curve;
      warm_points = clamp_points;
    end
    read_params("params");
    for (int k = 0; k < MOVING; k++) cold_figure[k] = figure(k);
    cold_curve = clamp_curve;
    if (!$value$plusargs("warm_at=%g", warm_at)) warm_at = -1.0;
    if (!$value$plusargs("warm_time=%g", warm_time)) warm_time = 5.0e-6;
    if (warm_at >= 0.0 && !(has_warm && $test$plusargs("bands_warm=") && warm_time > 0.0)) begin
      $display("error: +warm_at= needs +params_warm=, +bands_warm= and a positive +warm_time=");
      param_error = 1;
    end
    if (has_warm && !same_shape()) begin
      $display("error: the clamp curves of +params and +params_warm differ in their points' count or signs");
      param_error = 1;
    end
  endtask

  // Check that the two ends' curves pair point for point: same count, each current of the same sign
  function automatic logic same_shape();
    real i_cold, i_warm;
    if (warm_points != clamp_points) return 1'b0;
    for (int k = 0; k < clamp_points; k++) begin
      i_cold = pll_model_pkg::curve_i(cold_curve, k);
      i_warm = pll_model_pkg::curve_i(warm_curve, k);
      if ((i_cold > 0.0) != (i_warm > 0.0) || (i_cold < 0.0) != (i_warm < 0.0)) return 1'b0;
    end
    return 1'b1;
  endfunction

  // Mix the two ends' clamp curves point by point
  function automatic pll_model_pkg::curve_t curve_mix(input real w);
    pll_model_pkg::curve_t curve;
    curve = '0;
    for (int k = 0; k < clamp_points; k++)
      curve = pll_model_pkg::curve_put(curve, k,
                (1.0 - w) * pll_model_pkg::curve_v(cold_curve, k) + w * pll_model_pkg::curve_v(warm_curve, k),
                (1.0 - w) * pll_model_pkg::curve_i(cold_curve, k) + w * pll_model_pkg::curve_i(warm_curve, k));
    return curve;
  endfunction

  // Step every moving figure toward the warm end
  initial begin
    #3;
    if (warm_at >= 0.0) begin
      #(pll_model_pkg::delay_to(warm_at, $realtime));
      for (int step = 1; step <= WARM_STEPS; step++) begin
        #(warm_time / WARM_STEPS * 1.0e9);
        warm_weight = step / real'(WARM_STEPS);
        for (int k = 0; k < MOVING; k++)
          set_figure(k, cold_figure[k] + warm_weight * (warm_figure[k] - cold_figure[k]));
        clamp_curve = curve_mix(warm_weight);
        warm_bits = $realtobits(warm_weight);
      end
    end
  end

  // Report at tstop; a testbench around the model gives its verdict on done
  logic done = 1'b0;

  initial begin
    #3;
    #(pll_model_pkg::delay_to(tstop, $realtime));
    if (out_path != "") $fclose(out_fd);
    $display("lock_us = %0.4f", (lock === 1'b1) ? lock_rise_at * 1.0e6 : -1.0);
    $display("vctl_v = %0.4f", vctl_at($realtime / 1.0e9));
    $display("f_mhz = %0.3f", f_now * 1.0e-6);
    $display("kvco_mhz_per_v = %0.2f", $bitstoreal(kvco_bits) * 1.0e-6);
    $display("band = %0d", band);
    $display("trim = %0d", trim);
    $display("ndiv = %0d", ndiv);
    $display("cycles = %0d", cycle);
    $display("trim_code = %0d", trim);
    $display("trim_done = %0d", status[3] === 1'b1);
    $display("trim_fail = %0d", status[5] === 1'b1);
    $display("trim_cycles = %0d", trim_cycles);
    $display("failures = %0d", failures);
    done = 1'b1;
    #0.001 $finish;
  end

endmodule
