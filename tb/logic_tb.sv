// Logic bench around the loop model
`timescale 1ns/1fs
module logic_tb;

  pll_model model ();

  string  name;
  integer checks_failed = 0;

  // Case settings from plusargs
  real    write_at, ref_stop_at, ref_back_at;
  integer slow_band, expect_n, expect_band, stop_code, cycles_max;
  real    null_code;

  initial begin
    if (!$value$plusargs("case=%s", name)) name = "";
    if (!$value$plusargs("write_at=%g", write_at)) write_at = -1.0;
    if (!$value$plusargs("ref_stop_at=%g", ref_stop_at)) ref_stop_at = 1.0;
    if (!$value$plusargs("ref_back_at=%g", ref_back_at)) ref_back_at = 1.0;
    if (!$value$plusargs("slow_band=%d", slow_band)) slow_band = -1;
    if (!$value$plusargs("expect_n=%d", expect_n)) expect_n = -1;
    if (!$value$plusargs("expect_band=%d", expect_band)) expect_band = -1;
    if (!$value$plusargs("null_code=%g", null_code)) null_code = -100.0;
    if (!$value$plusargs("stop_code=%d", stop_code)) stop_code = -1;
    if (!$value$plusargs("cycles_max=%d", cycles_max)) cycles_max = -1;
  end

  function automatic real now();
    return $realtime / 1.0e9;
  endfunction

  task automatic check(input string what, input logic ok, input string detail);
    $display("check %s: %s (%s)", what, ok ? "pass" : "FAIL", detail);
    if (!ok) checks_failed = checks_failed + 1;
  endtask

  // Track reference edges
  real t_ref_rise = -1.0, t_ref_fall = -1.0;
  always @(posedge model.ref_clk) t_ref_rise = now();
  always @(negedge model.ref_clk) t_ref_fall = now();

  // Check that codes change only just after a reference falling edge, unless the reference is gone
  integer code_changes = 0, edge_violations = 0;
  always @(model.band or model.trim or model.ndiv or model.pre or model.en or model.div_rstb)
    if (model.rst_n === 1'b1 && now() > 0.0) begin
      code_changes = code_changes + 1;
      if (now() - t_ref_rise < 1.5 / model.fref && !(t_ref_fall >= 0.0 && now() - t_ref_fall < 1.0e-9)) begin
        edge_violations = edge_violations + 1;
        if (edge_violations <= 5)
          $display("code change at %0.4f us, %0.3f ns after a reference falling edge", now() * 1.0e6,
                   (now() - t_ref_fall) * 1.0e9);
      end
    end

  // Lock history
  real    first_lock = -1.0, last_lock_rise = -1.0;
  integer lock_rises = 0, lock_in_slow_band = 0;
  always @(posedge model.lock) begin
    lock_rises = lock_rises + 1;
    last_lock_rise = now();
    if (first_lock < 0.0) first_lock = now();
  end
  always @(posedge model.ref_clk) if (model.lock === 1'b1 && model.band == slow_band) lock_in_slow_band = lock_in_slow_band + 1;

  // pre history
  integer pre_rises = 0;
  always @(posedge model.pre) if (model.rst_n === 1'b1) pre_rises = pre_rises + 1;

  // Band history
  integer band_changes = 0;
  logic   left_slow_band = 1'b0, was_in_slow_band = 1'b0;
  always @(model.band) if (model.rst_n === 1'b1) begin
    band_changes = band_changes + 1;
    if (model.band == slow_band) was_in_slow_band = 1'b1;
    else if (was_in_slow_band) left_slow_band = 1'b1;
  end

  // Reference loss: fb edges since the last reference edge when lock falls, and pre after the trip.
  // The watchdog counts 10 quiet fb edges after its three-flop path from the reference domain, so
  // lock must clear by the 14th fb edge after the last reference edge (one more for the edge in flight).
  localparam integer TRIP_EDGES = 14;
  integer fb_since_ref = 0, fb_to_lock_fall = 0, pre_low_after_trip = 0, fb_while_gone = 0;
  logic   lock_at_stop = 1'b0;
  always @(posedge model.ref_clk) fb_since_ref = 0;
  initial begin
    #1;
    if (ref_stop_at < 1.0) begin
      #((ref_stop_at - now()) * 1.0e9);
      lock_at_stop = model.lock;
    end
  end
  always @(posedge model.fb) begin
    fb_since_ref = fb_since_ref + 1;
    if (now() > ref_stop_at && now() < ref_back_at) begin
      fb_while_gone = fb_while_gone + 1;
      if (model.lock === 1'b1) fb_to_lock_fall = fb_since_ref;
      if (fb_since_ref > TRIP_EDGES && model.pre !== 1'b1) pre_low_after_trip = pre_low_after_trip + 1;
    end
  end

  // Trim votes: the mean phase error over the 8 cycles before each step, from code 16 on
  real    recent [0:7];
  integer trim_steps = 0, wrong_steps = 0, first_step = 0;
  logic   searching = 1'b0;
  logic [4:0] trim_last;
  always @(model.cycle) recent[model.cycle % 8] = model.phase_error;
  always @(model.trim) if (model.rst_n === 1'b1 && model.lock === 1'b1) begin
    real mean;
    integer k, direction;
    mean = 0.0;
    for (k = 0; k < 8; k = k + 1) mean = mean + recent[k] / 8.0;
    direction = (model.trim > trim_last) ? 1 : -1;
    $display("trim step %0d -> %0d at %0.3f us, phase error before it %0.2f ps", trim_last, model.trim,
             now() * 1.0e6, mean * 1.0e12);
    if (searching) begin
      if (trim_steps == 0) first_step = direction;
      // Phase error positive (fb lags, ref leads): the source is strong and the trim must fall
      if ((mean > 0.0 && direction > 0) || (mean < 0.0 && direction < 0)) wrong_steps = wrong_steps + 1;
      trim_steps = trim_steps + 1;
    end
    if (model.trim == 5'd16) searching = 1'b1;
    trim_last = model.trim;
  end
  always @(negedge model.rst_n or posedge model.rst_n) trim_last = model.cfg_trim;
  initial begin
    #3;
    trim_last = model.cfg_trim;
    searching = model.cfg_trim == 5'd16;
  end

  // Check a search's path and time, for the trim and trim_fail cases
  task automatic check_search(input integer toward);
    check("first vote toward the null", trim_steps > 0 && first_step == toward,
          $sformatf("null at %0.2f, first step %0d of %0d steps", null_code, first_step, trim_steps));
    check("every step follows the phase error", wrong_steps == 0, $sformatf("%0d steps against it", wrong_steps));
    check("trim within its cycles", model.trim_cycles > 0 && model.trim_cycles <= cycles_max,
          $sformatf("%0d cycles, at most %0d", model.trim_cycles, cycles_max));
  endtask

  // Verdict
  always @(posedge model.done) begin
    check("model assertions", model.failures == 0, $sformatf("%0d failed", model.failures));
    check("codes change on ref falling edges", edge_violations == 0,
          $sformatf("%0d of %0d changes elsewhere", edge_violations, code_changes));
    if (name == "cold") begin
      check("lock within 20 us and held", model.lock === 1'b1 && last_lock_rise > 0.0 && last_lock_rise <= 20.0e-6,
            $sformatf("lock %b, last rise %0.3f us", model.lock, last_lock_rise * 1.0e6));
      check("no band fail", model.status[4] === 1'b0, $sformatf("status %b", model.status));
      check("N as set", model.ndiv == expect_n, $sformatf("ndiv %0d", model.ndiv));
      check("codes moved during the search", code_changes > 4, $sformatf("%0d changes", code_changes));
    end
    else if (name == "n_change") begin
      check("locked before the write", first_lock > 0.0 && first_lock < write_at, $sformatf("first lock %0.3f us", first_lock * 1.0e6));
      check("relock within 20 us of the write", model.lock === 1'b1 && last_lock_rise > write_at
            && last_lock_rise - write_at <= 20.0e-6, $sformatf("last rise %0.3f us", last_lock_rise * 1.0e6));
      check("new N", model.ndiv == expect_n, $sformatf("ndiv %0d", model.ndiv));
      check("frequency N fref", model.f_now > 0.995 * expect_n * model.fref && model.f_now < 1.005 * expect_n * model.fref,
            $sformatf("%0.2f MHz", model.f_now * 1.0e-6));
    end
    else if (name == "ref_loss") begin
      check("locked when the reference stops", lock_at_stop === 1'b1, $sformatf("first lock %0.3f us", first_lock * 1.0e6));
      check("lock cleared by the 14th fb edge", fb_to_lock_fall < TRIP_EDGES,
            $sformatf("lock held through %0d fb edges after the last reference edge", fb_to_lock_fall));
      check("pre held while the reference is gone", pre_low_after_trip == 0 && fb_while_gone > TRIP_EDGES,
            $sformatf("%0d fb edges past the trip with pre low, %0d fb edges in all", pre_low_after_trip, fb_while_gone));
      check("ref-lost and loss-of-lock flagged", model.status[2] === 1'b1 && model.status[1] === 1'b1,
            $sformatf("status %b", model.status));
      check("relock within 20 us of the return", model.lock === 1'b1 && last_lock_rise > ref_back_at
            && last_lock_rise - ref_back_at <= 20.0e-6, $sformatf("last rise %0.3f us", last_lock_rise * 1.0e6));
    end
    else if (name == "acquire") begin
      check("lock within 5 us and held", model.lock === 1'b1 && last_lock_rise > 0.0 && last_lock_rise <= 5.0e-6,
            $sformatf("lock %b, last rise %0.3f us", model.lock, last_lock_rise * 1.0e6));
      check("never back to band search", pre_rises == 0 && band_changes == 0 && model.band == expect_band,
            $sformatf("%0d pre pulses, %0d band changes, band %0d", pre_rises, band_changes, model.band));
    end
    else if (name == "dead_ring") begin
      check("pre pulsed", pre_rises > 0, $sformatf("%0d pre pulses", pre_rises));
      check("recovered and locked", model.lock === 1'b1, $sformatf("lock %b, last rise %0.3f us", model.lock, last_lock_rise * 1.0e6));
    end
    else if (name == "overlap") begin
      check("lock within 20 us and held", model.lock === 1'b1 && last_lock_rise > 0.0 && last_lock_rise <= 20.0e-6,
            $sformatf("lock %b, last rise %0.3f us, band %0d", model.lock, last_lock_rise * 1.0e6, model.band));
      check("no band fail", model.status[4] === 1'b0, $sformatf("status %b", model.status));
    end
    else if (name == "slow_clamp") begin
      check("slow band reached", was_in_slow_band, $sformatf("band %0d", slow_band));
      check("never locked in the slow band", lock_in_slow_band == 0, $sformatf("%0d locked cycles", lock_in_slow_band));
      check("band stepped off the slow band", left_slow_band, $sformatf("final band %0d", model.band));
    end
    else if (name == "band_fail") begin
      check("band fail set", model.status[4] === 1'b1, $sformatf("status %b", model.status));
      check("pre held", model.pre === 1'b1, $sformatf("pre %b", model.pre));
      check("never locked", lock_rises == 0, $sformatf("%0d lock rises", lock_rises));
    end
    else if (name == "trim_fail") begin
      check("trim fail set, no cal done", model.status[5] === 1'b1 && model.status[3] === 1'b0,
            $sformatf("status %b", model.status));
      check("trim at its end stop", model.trim == stop_code, $sformatf("trim %0d, stop %0d", model.trim, stop_code));
      check("lock held", model.lock === 1'b1, $sformatf("lock %b", model.lock));
      check_search(stop_code == 0 ? -1 : 1);
    end
    else if (name == "trim") begin
      check("cal done, no trim fail, locked", model.status[3] === 1'b1 && model.status[5] === 1'b0
            && model.lock === 1'b1, $sformatf("status %b", model.status));
      check("within one code of the null", model.trim >= null_code - 1.0 && model.trim <= null_code + 1.0,
            $sformatf("trim %0d, null at %0.2f", model.trim, null_code));
      check_search(null_code < 16.0 ? -1 : 1);
    end
    else check("known case", 1'b0, name);
    $display("verdict = %s", checks_failed == 0 ? "pass" : "fail");
  end

endmodule
