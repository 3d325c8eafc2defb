// Link model

`timescale 1ps / 1fs

module link_model (
  input  logic pwm,
  output logic out
);

  logic tick = 1'b0;
  real  step_ps = 5.0;
  real  step_ns;

  real tx_on_ns, tx_seed_frac, tx_grow_ns, tx_off_ns, tx_ring_ns;
  real rx_amp_mv, rx_tank_ns;
  real rect_nut_mv, rect_balance_mv, rect_swing_mv, rect_offset_mv, rect_tau_ns;
  real rect_slow_ns, rect_slow_frac;
  real cmp_up_mv, cmp_dn_mv, cmp_rise_ns, cmp_fall_ns;

  real env_tx;
  real a_rx;
  real delta_mv;

  // Read one real plusarg, with nothing after the number
  function automatic real plusarg_real(input string name, input bit required, input real fallback);
    string text;
    string rest;
    real   value;
    int    count;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "missing model parameter +%s=VALUE", name);
      return fallback;
    end
    count = $sscanf(text, "%f%s", value, rest);
    if (count != 1 || value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "unreadable value '%s' for +%s", text, name);
    return value;
  endfunction

  function automatic real parameter_real(input string name);
    real value;
    value = plusarg_real(name, 1, 0.0);
    $display("model parameter %s = %.9g", name, value);
    return value;
  endfunction

  initial begin
    // Read every parameter
    tx_on_ns        = parameter_real("tx_on_ns");
    tx_seed_frac    = parameter_real("tx_seed_frac");
    tx_grow_ns      = parameter_real("tx_grow_ns");
    tx_off_ns       = parameter_real("tx_off_ns");
    tx_ring_ns      = parameter_real("tx_ring_ns");
    rx_amp_mv       = parameter_real("rx_amp_mv");
    rx_tank_ns      = parameter_real("rx_tank_ns");
    rect_nut_mv     = parameter_real("rect_nut_mv");
    rect_balance_mv = parameter_real("rect_balance_mv");
    rect_swing_mv   = parameter_real("rect_swing_mv");
    rect_offset_mv  = parameter_real("rect_offset_mv");
    rect_tau_ns     = parameter_real("rect_tau_ns");
    rect_slow_ns    = parameter_real("rect_slow_ns");
    rect_slow_frac  = parameter_real("rect_slow_frac");
    cmp_up_mv       = parameter_real("cmp_up_mv");
    cmp_dn_mv       = parameter_real("cmp_dn_mv");
    cmp_rise_ns     = parameter_real("cmp_rise_ns");
    cmp_fall_ns     = parameter_real("cmp_fall_ns");
    step_ps         = plusarg_real("step_ps", 0, step_ps);
    $display("model step_ps = %.9g", step_ps);

    // Reject values the equations cannot take
    if (tx_on_ns < 0.0 || tx_off_ns < 0.0 || cmp_rise_ns < 0.0 || cmp_fall_ns < 0.0)
      $fatal(1, "a delay parameter is negative");
    if (tx_grow_ns <= 0.0 || tx_ring_ns <= 0.0 || rx_tank_ns <= 0.0 || rect_tau_ns <= 0.0
        || rect_slow_ns <= 0.0)
      $fatal(1, "a time constant is not positive");
    if (tx_seed_frac <= 0.0 || tx_seed_frac >= 1.0)
      $fatal(1, "tx_seed_frac must lie between 0 and 1");
    if (rect_slow_frac < 0.0 || rect_slow_frac > 1.0)
      $fatal(1, "rect_slow_frac must lie between 0 and 1");
    if (rect_nut_mv <= 0.0)
      $fatal(1, "rect_nut_mv must be positive");
    if (cmp_up_mv < cmp_dn_mv)
      $fatal(1, "cmp_up_mv must not lie below cmp_dn_mv");
    if (step_ps <= 0.0)
      $fatal(1, "step_ps must be positive");
    step_ns = step_ps / 1000.0;

    // Step every block together
    // Each block reads its input as it was one step earlier, so edges come
    // out one or two steps late.
    forever #(step_ps) tick = ~tick;
  end

  tx_oscillator oscillator (
    .tick(tick), .step_ns(step_ns), .pwm(pwm),
    .tx_on_ns(tx_on_ns), .tx_seed_frac(tx_seed_frac), .tx_grow_ns(tx_grow_ns),
    .tx_off_ns(tx_off_ns), .tx_ring_ns(tx_ring_ns),
    .env_tx(env_tx)
  );

  rx_tank tank (
    .tick(tick), .step_ns(step_ns), .env_tx(env_tx),
    .rx_amp_mv(rx_amp_mv), .rx_tank_ns(rx_tank_ns),
    .a_rx(a_rx)
  );

  rx_rectifier rectifier (
    .tick(tick), .step_ns(step_ns), .a_rx(a_rx),
    .rect_nut_mv(rect_nut_mv), .rect_balance_mv(rect_balance_mv), .rect_swing_mv(rect_swing_mv),
    .rect_offset_mv(rect_offset_mv), .rect_tau_ns(rect_tau_ns),
    .rect_slow_ns(rect_slow_ns), .rect_slow_frac(rect_slow_frac),
    .delta_mv(delta_mv)
  );

  rx_comparator comparator (
    .tick(tick), .step_ns(step_ns), .delta_mv(delta_mv),
    .cmp_up_mv(cmp_up_mv), .cmp_dn_mv(cmp_dn_mv), .cmp_rise_ns(cmp_rise_ns), .cmp_fall_ns(cmp_fall_ns),
    .out(out)
  );

endmodule
