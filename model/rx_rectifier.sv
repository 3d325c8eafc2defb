// RX rectifier

`timescale 1ps / 1fs

module rx_rectifier (
  input  logic tick,
  input  real  step_ns,
  input  real  a_rx,
  input  real  rect_nut_mv,
  input  real  rect_balance_mv,
  input  real  rect_swing_mv,
  input  real  rect_offset_mv,
  input  real  rect_tau_ns,
  input  real  rect_slow_ns,
  input  real  rect_slow_frac,
  output real  delta_mv
);

  bit  settled = 0;
  real step_decay;
  real slow_decay;
  real fast_mv;
  real slow_mv;
  real balance_x;
  real last_a_rx;
  real static_mv;
  real next;

  initial delta_mv = 0.0;

  // Scaled Bessel function exp(-x) I0(x)
  // Polynomials of Abramowitz and Stegun, Handbook of Mathematical Functions,
  // 9.8.1 below x = 3.75 and 9.8.2 above it. The relative error stays under
  // 5e-7 for every x, and the scaled form cannot overflow.
  function real bessel_i0_scaled(input real x);
    real ax;
    real t;
    ax = (x < 0.0) ? -x : x;
    if (ax < 3.75) begin
      t = (ax / 3.75) * (ax / 3.75);
      return $exp(-ax) * (1.0 + t * (3.5156229 + t * (3.0899424 + t * (1.2067492
             + t * (0.2659732 + t * (0.0360768 + t * 0.0045813))))));
    end
    t = 3.75 / ax;
    return (0.39894228 + t * (0.01328592 + t * (0.00225319 + t * (-0.00157565
           + t * (0.00916281 + t * (-0.02057706 + t * (0.02635537 + t * (-0.01647633
           + t * 0.00392377)))))))) / $sqrt(ax);
  endfunction

  // Static response (I0(x) - c) / (I0(x) + c), with c = I0(balance)
  // Written as c / I0(x) = c exp(-x) / (exp(-x) I0(x)), so strong carriers
  // saturate at the tail current instead of overflowing.
  function real pair_ratio(input real x, input real balance_x);
    real c_over_i0;
    c_over_i0 = bessel_i0_scaled(balance_x) * $exp((balance_x < 0.0 ? -balance_x : balance_x)
                - (x < 0.0 ? -x : x)) / bessel_i0_scaled(x);
    return (1.0 - c_over_i0) / (1.0 + c_over_i0);
  endfunction

  // Filter towards the static response
  // Two poles in parallel share the drive: the load's fast one and a slow
  // one of rect_slow_frac of the step, which the gate-bias network leaves.
  // The first step starts from the operating point, as a bench does. Each
  // pole lands on its target once within 1e-9 mV, so a settled rectifier
  // sleeps.
  always begin
    @(tick);
    if (!settled) begin
      step_decay = $exp(-step_ns / rect_tau_ns);
      slow_decay = $exp(-step_ns / rect_slow_ns);
      balance_x = rect_balance_mv / rect_nut_mv;
      static_mv = rect_offset_mv + rect_swing_mv * pair_ratio(a_rx / rect_nut_mv, balance_x);
      fast_mv = static_mv;
      slow_mv = static_mv;
      settled = 1;
    end else begin
      if (a_rx != last_a_rx)
        static_mv = rect_offset_mv + rect_swing_mv * pair_ratio(a_rx / rect_nut_mv, balance_x);
      fast_mv = static_mv + (fast_mv - static_mv) * step_decay;
      slow_mv = static_mv + (slow_mv - static_mv) * slow_decay;
      if (fast_mv - static_mv < 1.0e-9 && static_mv - fast_mv < 1.0e-9) fast_mv = static_mv;
      if (slow_mv - static_mv < 1.0e-9 && static_mv - slow_mv < 1.0e-9) slow_mv = static_mv;
    end
    last_a_rx = a_rx;
    next = (1.0 - rect_slow_frac) * fast_mv + rect_slow_frac * slow_mv;
    if (next != delta_mv) delta_mv <= next;

    // Sleep while settled until the carrier moves
    if (fast_mv == static_mv && slow_mv == static_mv) @(a_rx);
  end

endmodule
