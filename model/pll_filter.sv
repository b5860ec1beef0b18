// Loop filter with clamps
`timescale 1ns/1fs
module pll_filter (
  input  real  r_lpf,
  input  real  c1,
  input  real  c2,
  input  pll_model_pkg::curve_t clamp_curve,
  input  int   clamp_points,
  input  logic clamp_on,
  input  real  i_pump,
  input  real  g_pre,
  input  real  v_pre,
  input  logic preset,
  input  real  v_preset,
  input  real  v1_preset,
  output pll_model_pkg::segment_t segment
);

  // C2 dv/dt = i + g (vp - v) + ic(v) - (v - v1) / R on vctl, C1 dv1/dt = (v - v1) / R, both returned
  // to vdd. The clamps' current ic(v) is linear between the points of their measured curve, so each
  // segment has constant inputs within one piece of the curve and is solved exactly:
  // v(t) = c + a1 e^(l1 t) + a2 e^(l2 t) + b t.
  real    t0, c, a1, l1, a2, l2, b;
  real    c_1, a1_1, a2_1, b_1;
  real    i_in, g_in, vp_in;
  real    lower, upper;
  integer region, pieces;
  integer generation = 0;

  initial begin
    t0 = 0.0;
    c = 0.0; a1 = 0.0; a2 = 0.0; b = 0.0; l1 = 0.0; l2 = -1.0;
    c_1 = 0.0; a1_1 = 0.0; a2_1 = 0.0; b_1 = 0.0;
    i_in = 0.0; g_in = 0.0; vp_in = 0.0;
  end

  function automatic real value_of(input real cc, input real aa1, input real aa2, input real bb, input real t);
    return pll_model_pkg::segment_value(t0, cc, aa1, l1, aa2, l2, bb, t);
  endfunction

  // Preset both plates, as the loop bench's initial condition or its state at a step does
  always @(posedge preset) begin
    i_in = i_pump;
    g_in = g_pre;
    vp_in = v_pre;
    plan($realtime / 1.0e9, v_preset, v1_preset);
  end

  // Bring both plates to now on the old segment, then solve the new one. Wait for the inputs to
  // settle first: a simulator may wake this block before the pump's current is updated.
  always @(i_pump or g_pre or v_pre or clamp_on) begin
    #0;
    i_in = i_pump;
    g_in = g_pre;
    vp_in = v_pre;
    plan($realtime / 1.0e9, value_of(c, a1, a2, b, $realtime / 1.0e9), value_of(c_1, a1_1, a2_1, b_1, $realtime / 1.0e9));
  end

  // Take the piece of the clamp curve that holds v: ic = i_c - g_c v there, the end pieces extended.
  // The clamps draw on the bias block, so they are off until it is ready.
  task automatic clamp_piece(input real v, output real g_c, output real i_c);
    integer a;
    real slope;
    region = 0;
    pieces = 0;
    g_c = 0.0;
    i_c = 0.0;
    if (clamp_points < 2 || clamp_on !== 1'b1) return;
    pieces = clamp_points;
    while (region < clamp_points && v >= pll_model_pkg::curve_v(clamp_curve, region)) region = region + 1;
    a = (region == 0) ? 0 : (region == clamp_points) ? clamp_points - 2 : region - 1;
    slope = (pll_model_pkg::curve_i(clamp_curve, a + 1) - pll_model_pkg::curve_i(clamp_curve, a))
            / (pll_model_pkg::curve_v(clamp_curve, a + 1) - pll_model_pkg::curve_v(clamp_curve, a));
    g_c = -slope;
    i_c = pll_model_pkg::curve_i(clamp_curve, a) - slope * pll_model_pkg::curve_v(clamp_curve, a);
    lower = (region > 0) ? pll_model_pkg::curve_v(clamp_curve, region - 1) : 0.0;
    upper = (region < clamp_points) ? pll_model_pkg::curve_v(clamp_curve, region) : 0.0;
  endtask

  // Solve the segment from t on, then schedule the next crossing of a point of the clamp curve
  task automatic plan(input real t, input real v_now, input real v1_now);
    real g_c, i_c, g_all, i_all;
    real m11, m12, m21, m22, trace, det, disc;
    real p1_11, p1_12, p1_21, p1_22, p2_11, p2_12, p2_21, p2_22;
    real u2;
    real x1_mode1, x1_mode2, x2_mode1, x2_mode2, u1_mode1, u1_mode2, u2_mode1, u2_mode2;

    generation = generation + 1;
    t0 = t;
    clamp_piece(v_now, g_c, i_c);
    g_all = g_in + g_c;
    i_all = i_in + g_in * vp_in + i_c;

    // Form x' = M x + u with x = (v1, v)
    m11 = -1.0 / (r_lpf * c1);
    m12 = 1.0 / (r_lpf * c1);
    m21 = 1.0 / (r_lpf * c2);
    m22 = -1.0 / (r_lpf * c2) - g_all / c2;
    u2 = i_all / c2;
    trace = m11 + m22;
    det = m11 * m22 - m12 * m21;
    disc = $sqrt(trace * trace / 4.0 - det);
    l1 = trace / 2.0 + disc;
    l2 = trace / 2.0 - disc;

    // Take the slow mode as exactly zero without pre or a clamp: rounding leaves a tiny l1 that would cancel badly
    if (g_all == 0.0 || l1 > -1.0e-9 * (-l2)) l1 = 0.0;

    // Project onto the modes: P1 = (M - l2) / (l1 - l2), P2 = (M - l1) / (l2 - l1)
    p1_11 = (m11 - l2) / (l1 - l2); p1_12 = m12 / (l1 - l2);
    p1_21 = m21 / (l1 - l2);        p1_22 = (m22 - l2) / (l1 - l2);
    p2_11 = (m11 - l1) / (l2 - l1); p2_12 = m12 / (l2 - l1);
    p2_21 = m21 / (l2 - l1);        p2_22 = (m22 - l1) / (l2 - l1);

    x1_mode1 = p1_11 * v1_now + p1_12 * v_now;  x1_mode2 = p2_11 * v1_now + p2_12 * v_now;
    x2_mode1 = p1_21 * v1_now + p1_22 * v_now;  x2_mode2 = p2_21 * v1_now + p2_22 * v_now;
    u1_mode1 = p1_12 * u2;  u1_mode2 = p2_12 * u2;
    u2_mode1 = p1_22 * u2;  u2_mode2 = p2_22 * u2;

    // Mode 2 always decays; mode 1 is a ramp when l1 = 0
    c = -u2_mode2 / l2;  a2 = x2_mode2 + u2_mode2 / l2;
    c_1 = -u1_mode2 / l2;  a2_1 = x1_mode2 + u1_mode2 / l2;
    if (l1 == 0.0) begin
      c = c + x2_mode1;  a1 = 0.0;  b = u2_mode1;
      c_1 = c_1 + x1_mode1;  a1_1 = 0.0;  b_1 = u1_mode1;
    end else begin
      c = c - u2_mode1 / l1;  a1 = x2_mode1 + u2_mode1 / l1;  b = 0.0;
      c_1 = c_1 - u1_mode1 / l1;  a1_1 = x1_mode1 + u1_mode1 / l1;  b_1 = 0.0;
    end

    schedule_crossing(t);
    segment = pll_model_pkg::segment_pack(t0, c, a1, l1, a2, l2, b);
  endtask

  // Find the first crossing out of the piece: skip it when bounds on the segment stay inside the piece,
  // else scan with growing steps and bisect. A ramp is looked at RAMP_SPAN ahead at a time, with a
  // re-plan at the end of the span.
  localparam real RAMP_SPAN = 100.0e-9;

  function automatic logic outside(input real v);
    return (region > 0 && v < lower) || (region < pieces && v >= upper);
  endfunction

  task automatic schedule_crossing(input real t);
    real step, tau, tau_last, v_tau, horizon, low, high, middle, swing, bottom, top;
    logic found;
    integer k;

    found = 1'b0;
    swing = (a1 < 0.0 ? -a1 : a1) + (a2 < 0.0 ? -a2 : a2);
    horizon = (b == 0.0) ? 20.0 / ((l1 == 0.0) ? -l2 : -l1) : RAMP_SPAN;
    bottom = c - swing + ((b < 0.0) ? b * horizon : 0.0);
    top = c + swing + ((b > 0.0) ? b * horizon : 0.0);
    if ((region == 0 || bottom >= lower) && (region == pieces || top < upper)) begin
      if (b != 0.0) fork
        engage(t + horizon, generation);
      join_none
      return;
    end

    step = 0.05 / (-l2);
    tau_last = 0.0;
    tau = step;
    while (!found && tau_last < horizon) begin
      v_tau = value_of(c, a1, a2, b, t + tau);
      if (outside(v_tau)) found = 1'b1;
      else begin
        tau_last = tau;
        step = step * 1.3;
        tau = tau + step;
      end
    end

    if (found) begin
      low = tau_last;
      high = tau;
      for (k = 0; k < 60; k = k + 1) begin
        middle = 0.5 * (low + high);
        if (outside(value_of(c, a1, a2, b, t + middle))) high = middle;
        else low = middle;
      end
      fork
        engage(t + high, generation);
      join_none
    end else if (b != 0.0) fork
      engage(t + horizon, generation);
    join_none
  endtask

  // Re-plan at a crossing, or at the end of a ramp span
  task automatic engage(input real t_hit, input integer mine);
    #(pll_model_pkg::delay_to(t_hit, $realtime));
    if (mine == generation)
      plan(t_hit, value_of(c, a1, a2, b, t_hit), value_of(c_1, a1_1, a2_1, b_1, t_hit));
  endtask

endmodule
