// Loop filter with clamps
`timescale 1ns/1fs
module pll_filter (
  input  real  r_lpf,
  input  real  c1,
  input  real  c2,
  input  real  vlo,
  input  real  vhi,
  input  real  i_pump,
  input  real  g_pre,
  input  real  v_pre,
  input  logic preset,
  input  real  v_preset,
  input  real  v1_preset,
  output pll_model_pkg::segment_t segment
);

  // C2 dv/dt = i + g (vp - v) - (v - v1) / R on vctl, C1 dv1/dt = (v - v1) / R, both returned to vdd.
  // Each segment has constant inputs and is solved exactly: v(t) = c + a1 e^(l1 t) + a2 e^(l2 t) + b t.
  real    t0, c, a1, l1, a2, l2, b;
  real    c_1, a1_1, a2_1, b_1;
  real    i_in, g_in, vp_in;
  real    clamp_level;
  logic   clamped;
  integer generation = 0;

  initial begin
    clamped = 1'b0;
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
    clamped = 1'b0;
    i_in = i_pump;
    g_in = g_pre;
    vp_in = v_pre;
    plan($realtime / 1.0e9, v_preset, v1_preset);
  end

  // Bring both plates to now on the old segment, then solve the new one. Wait for the inputs to
  // settle first: a simulator may wake this block before the pump's current is updated.
  always @(i_pump or g_pre or v_pre) begin
    #0;
    i_in = i_pump;
    g_in = g_pre;
    vp_in = v_pre;
    plan($realtime / 1.0e9, value_of(c, a1, a2, b, $realtime / 1.0e9), value_of(c_1, a1_1, a2_1, b_1, $realtime / 1.0e9));
  end

  // Solve the segment from t on, then schedule the next clamp crossing
  task automatic plan(input real t, input real v_now, input real v1_now);
    real net;
    real m11, m12, m21, m22, trace, det, disc;
    real p1_11, p1_12, p1_21, p1_22, p2_11, p2_12, p2_21, p2_22;
    real u2;
    real x1_mode1, x1_mode2, x2_mode1, x2_mode2, u1_mode1, u1_mode2, u2_mode1, u2_mode2;

    generation = generation + 1;
    t0 = t;

    // Release a clamp once the net current turns back into the window
    if (clamped) begin
      net = i_in + g_in * (vp_in - clamp_level) + (v1_now - clamp_level) / r_lpf;
      if ((clamp_level <= vlo && net > 0.0) || (clamp_level >= vhi && net < 0.0)) clamped = 1'b0;
    end

    if (clamped) begin
      // Hold vctl, and let C1 relax to it through R
      c = clamp_level; a1 = 0.0; a2 = 0.0; b = 0.0;
      l1 = -1.0 / (r_lpf * c1); l2 = l1;
      c_1 = clamp_level; a1_1 = v1_now - clamp_level; a2_1 = 0.0; b_1 = 0.0;
    end else begin
      // Form x' = M x + u with x = (v1, v)
      m11 = -1.0 / (r_lpf * c1);
      m12 = 1.0 / (r_lpf * c1);
      m21 = 1.0 / (r_lpf * c2);
      m22 = -1.0 / (r_lpf * c2) - g_in / c2;
      u2 = (i_in + g_in * vp_in) / c2;
      trace = m11 + m22;
      det = m11 * m22 - m12 * m21;
      disc = $sqrt(trace * trace / 4.0 - det);
      l1 = trace / 2.0 + disc;
      l2 = trace / 2.0 - disc;

      // Take the slow mode as exactly zero without pre: rounding leaves a tiny l1 that would cancel badly
      if (g_in == 0.0 || l1 > -1.0e-9 * (-l2)) l1 = 0.0;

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

      schedule_clamp(t, v_now);
    end
    segment = pll_model_pkg::segment_pack(t0, c, a1, l1, a2, l2, b);
  endtask

  // Find the first crossing of vlo from above or vhi from below: skip it when bounds on the segment
  // stay inside the window, else scan with growing steps and bisect. A ramp is looked at RAMP_SPAN
  // ahead at a time, with a re-plan at the end of the span.
  localparam real RAMP_SPAN = 100.0e-9;

  task automatic schedule_clamp(input real t, input real v_start);
    real step, tau, tau_last, level, v_tau, horizon, low, high, middle, swing, bottom, top;
    logic found;
    integer k;

    found = 1'b0;
    swing = (a1 < 0.0 ? -a1 : a1) + (a2 < 0.0 ? -a2 : a2);
    horizon = (b == 0.0) ? 20.0 / ((l1 == 0.0) ? -l2 : -l1) : RAMP_SPAN;
    bottom = c - swing + ((b < 0.0) ? b * horizon : 0.0);
    top = c + swing + ((b > 0.0) ? b * horizon : 0.0);
    if ((v_start <= vlo || bottom > vlo) && (v_start >= vhi || top < vhi)) begin
      if (b != 0.0) fork
        engage(t + horizon, 1'b0, 0.0, generation);
      join_none
      return;
    end

    step = 0.05 / (-l2);
    tau_last = 0.0;
    tau = step;
    while (!found && tau_last < horizon) begin
      v_tau = value_of(c, a1, a2, b, t + tau);
      if (v_start > vlo && v_tau <= vlo) begin found = 1'b1; level = vlo; end
      if (v_start < vhi && v_tau >= vhi) begin found = 1'b1; level = vhi; end
      if (!found) begin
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
        v_tau = value_of(c, a1, a2, b, t + middle);
        if ((level == vlo && v_tau <= vlo) || (level == vhi && v_tau >= vhi)) high = middle;
        else low = middle;
      end
      fork
        engage(t + high, 1'b1, level, generation);
      join_none
    end else if (b != 0.0) fork
      engage(t + horizon, 1'b0, 0.0, generation);
    join_none
  endtask

  // Engage a clamp at its crossing, or re-plan at the end of a ramp span
  task automatic engage(input real t_hit, input logic hold, input real level, input integer mine);
    #(pll_model_pkg::delay_to(t_hit, $realtime));
    if (mine == generation) begin
      if (hold) begin
        clamped = 1'b1;
        clamp_level = level;
      end
      plan(t_hit, hold ? level : value_of(c, a1, a2, b, t_hit), value_of(c_1, a1_1, a2_1, b_1, t_hit));
    end
  endtask

endmodule
