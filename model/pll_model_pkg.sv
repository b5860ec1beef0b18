// Loop model helpers
`timescale 1ns/1fs
package pll_model_pkg;

  // Filter segment as one vector, so that every value of it arrives at once
  typedef logic [447:0] segment_t;

  function automatic segment_t segment_pack(input real t0, input real c, input real a1, input real l1,
                                            input real a2, input real l2, input real b);
    return {$realtobits(t0), $realtobits(c), $realtobits(a1), $realtobits(l1), $realtobits(a2),
            $realtobits(l2), $realtobits(b)};
  endfunction

  // Evaluate a filter segment: v(t) = c + a1 e^(l1 (t - t0)) + a2 e^(l2 (t - t0)) + b (t - t0)
  function automatic real segment_value(input real t0, input real c, input real a1, input real l1,
                                        input real a2, input real l2, input real b, input real t);
    real tau;
    tau = t - t0;
    return c + a1 * $exp(l1 * tau) + a2 * $exp(l2 * tau) + b * tau;
  endfunction

  function automatic real segment_at(input segment_t s, input real t);
    return segment_value($bitstoreal(s[447:384]), $bitstoreal(s[383:320]), $bitstoreal(s[319:256]),
                         $bitstoreal(s[255:192]), $bitstoreal(s[191:128]), $bitstoreal(s[127:64]),
                         $bitstoreal(s[63:0]), t);
  endfunction

  // Clamp curve as one vector: up to CLAMP_POINTS points (vctl, current into vctl), vctl rising
  localparam int CLAMP_POINTS = 16;
  typedef logic [128*CLAMP_POINTS-1:0] curve_t;

  function automatic curve_t curve_put(input curve_t curve, input int k, input real v, input real i);
    curve[128*k +: 64] = $realtobits(v);
    curve[128*k + 64 +: 64] = $realtobits(i);
    return curve;
  endfunction

  function automatic real curve_v(input curve_t curve, input int k);
    return $bitstoreal(curve[128*k +: 64]);
  endfunction

  function automatic real curve_i(input curve_t curve, input int k);
    return $bitstoreal(curve[128*k + 64 +: 64]);
  endfunction

  // Return the delay in ns from now_ns to an absolute time in seconds, never negative
  function automatic real delay_to(input real t_at, input real now_ns);
    real delay;
    delay = t_at * 1.0e9 - now_ns;
    return (delay > 0.0) ? delay : 0.0;
  endfunction

endpackage
