// Link model testbench

`timescale 1ps / 1fs

module link_model_tb;

  localparam real DELAY_LIMIT_NS = 40.0;
  localparam real DUTY_LIMIT_PCT = 3.0;
  localparam int  MAX_PERIODS = 10;
  localparam int  MAX_EDGES = 4096;

  logic pwm = 1'b0;
  logic out;

  real   period_ns;
  real   start_ns;
  real   pulse_ns;
  real   end_ns;
  int    periods;
  real   duty_pct [MAX_PERIODS];
  string label [MAX_PERIODS];
  real   pwm_rise_ns [MAX_PERIODS];
  real   pwm_fall_ns [MAX_PERIODS];

  real   out_edge_ns [MAX_EDGES];
  bit    out_edge_up [MAX_EDGES];
  int    out_edges = 0;
  logic  out_known = 1'b0;
  bit    out_moved = 0;

  real   matched_ns [2 * MAX_PERIODS];
  bit    matched [2 * MAX_PERIODS];
  real   duty_error_pct [MAX_PERIODS];
  bit    measured [MAX_PERIODS];
  int    bench_failures = 0;

  link_model dut (.pwm(pwm), .out(out));

  // Read one real plusarg, with nothing after the number
  function automatic real plusarg_real(input string name, input real fallback);
    string text;
    string rest;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%f%s", value, rest) != 1 || value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "unreadable value '%s' for +%s", text, name);
    return value;
  endfunction

  // Name a duty for its figure, 12.5 as 12p5
  function automatic string duty_label(input real duty);
    string text;
    if (duty == $rtoi(duty)) return $sformatf("%0d", $rtoi(duty));
    text = $sformatf("%.6g", duty);
    for (int i = 0; i < text.len(); i++)
      if (text.substr(i, i) == ".") return {text.substr(0, i - 1), "p", text.substr(i + 1, text.len() - 1)};
    return text;
  endfunction

  // Walk the PWM edges in order, rises at even indices
  function automatic real pwm_edge_ns(input int edge_index);
    return edge_index % 2 == 0 ? pwm_rise_ns[edge_index / 2] : pwm_fall_ns[edge_index / 2];
  endfunction

  function automatic string edge_kind(input int edge_index);
    return edge_index % 2 == 0 ? "rise" : "fall";
  endfunction

  function automatic void fail(input string message);
    $display("FAIL %s", message);
    bench_failures = bench_failures + 1;
  endfunction

  // Record output edges and watch for unknown values
  always @(out) begin
    if (out === 1'b0 || out === 1'b1) begin
      if (out !== out_known) begin
        if (out_edges < MAX_EDGES) begin
          out_edge_ns[out_edges] = $realtime / 1000.0;
          out_edge_up[out_edges] = out;
        end
        out_edges = out_edges + 1;
        out_known = out;
        out_moved = 1;
        $display("out %s at %.4f ns", out ? "rise" : "fall", $realtime / 1000.0);
      end
    end else if (out_moved)
      fail($sformatf("unknown out (%b) at %.4f ns", out, $realtime / 1000.0));
  end

  initial begin : run
    real    value;
    real    window_end;
    real    delay;
    real    worst_rise;
    real    worst_fall;
    bit     any_rise;
    bit     any_fall;
    int     first;
    string  kind;

    // Read the stimulus
    period_ns = plusarg_real("period_ns", 2000.0);
    start_ns = plusarg_real("start_ns", 500.0);
    pulse_ns = plusarg_real("pulse_ns", 0.0);
    value = plusarg_real("duties", 3.0);
    if (value != $rtoi(value) || value < 1.0 || value > MAX_PERIODS)
      $fatal(1, "+duties must be a whole count from 1 to %0d", MAX_PERIODS);
    periods = $rtoi(value);
    if (period_ns <= 0.0 || start_ns < 0.0)
      $fatal(1, "+period_ns must be positive and +start_ns not negative");
    if (pulse_ns < 0.0 || pulse_ns >= period_ns)
      $fatal(1, "+pulse_ns must lie between 0 and the period");
    for (int k = 0; k < periods; k++) begin
      duty_pct[k] = plusarg_real($sformatf("duty%0d", k), k == 0 ? 30.0 : k == 1 ? 50.0 : k == 2 ? 80.0 : -1.0);
      if (pulse_ns > 0.0) duty_pct[k] = 100.0 * pulse_ns / period_ns;
      else if (duty_pct[k] == -1.0) $fatal(1, "missing +duty%0d for %0d periods", k, periods);
      if (duty_pct[k] <= 0.0 || duty_pct[k] >= 100.0)
        $fatal(1, "+duty%0d must lie between 0 and 100", k);
      label[k] = duty_label(duty_pct[k]);
      pwm_rise_ns[k] = start_ns + k * period_ns;
      pwm_fall_ns[k] = pwm_rise_ns[k] + duty_pct[k] / 100.0 * period_ns;
    end
    end_ns = start_ns + periods * period_ns;
    $display("stimulus: %0d periods of %.4f ns from %.4f ns", periods, period_ns, start_ns);

    // Check the reset state
    #1;
    if (out !== 1'b0) fail($sformatf("out is %b after reset, not 0", out));

    // Drive the PWM periods
    for (int k = 0; k < periods; k++) begin
      #(pwm_rise_ns[k] * 1000.0 - $realtime) pwm = 1'b1;
      $display("pwm rise %0d at %.4f ns, duty %s%%", k + 1, $realtime / 1000.0, label[k]);
      #(pwm_fall_ns[k] * 1000.0 - $realtime) pwm = 1'b0;
    end
    #(end_ns * 1000.0 - $realtime);
    if (out_edges > MAX_EDGES) fail($sformatf("%0d output edges, more than the %0d recorded", out_edges, MAX_EDGES));

    // Match each PWM edge with the first output edge of its kind before the next PWM edge
    for (int edge_index = -1; edge_index < 2 * periods; edge_index++) begin
      value = edge_index < 0 ? 0.0 : pwm_edge_ns(edge_index);
      window_end = edge_index + 1 < 2 * periods ? pwm_edge_ns(edge_index + 1) : end_ns;
      first = -1;
      for (int n = 0; n < out_edges && n < MAX_EDGES; n++) begin
        if (out_edge_ns[n] >= value && out_edge_ns[n] < window_end) begin
          kind = out_edge_up[n] ? "rise" : "fall";
          if (first < 0 && edge_index >= 0 && out_edge_up[n] == (edge_index % 2 == 0)) first = n;
          else if (edge_index < 0) fail($sformatf("extra %s at %.4f ns, before the first pwm edge", kind, out_edge_ns[n]));
          else fail($sformatf("extra %s at %.4f ns, after pwm %s %0d", kind, out_edge_ns[n], edge_kind(edge_index),
                              edge_index / 2 + 1));
        end
      end
      if (edge_index >= 0) begin
        matched[edge_index] = first >= 0;
        if (first >= 0) matched_ns[edge_index] = out_edge_ns[first];
        else fail($sformatf("missing %s %0d after pwm at %.4f ns", edge_kind(edge_index), edge_index / 2 + 1, value));
      end
    end

    // Check every edge's delay
    any_rise = 0;
    any_fall = 0;
    for (int edge_index = 0; edge_index < 2 * periods; edge_index++) begin
      if (matched[edge_index]) begin
        delay = matched_ns[edge_index] - pwm_edge_ns(edge_index);
        if (delay > DELAY_LIMIT_NS)
          fail($sformatf("delay %s %0d is %.4f ns, over %.0f ns", edge_kind(edge_index), edge_index / 2 + 1, delay,
                         DELAY_LIMIT_NS));
        if (edge_index % 2 == 0) begin
          if (!any_rise || delay > worst_rise) worst_rise = delay;
          any_rise = 1;
        end else begin
          if (!any_fall || delay > worst_fall) worst_fall = delay;
          any_fall = 1;
        end
      end
    end

    // Check every period's duty error
    for (int k = 0; k < periods; k++) begin
      measured[k] = matched[2 * k] && matched[2 * k + 1];
      if (!measured[k])
        fail($sformatf("duty error of period %0d (%s%%) not measurable", k + 1, label[k]));
      else begin
        duty_error_pct[k] = ((matched_ns[2 * k + 1] - matched_ns[2 * k]) - (pwm_fall_ns[k] - pwm_rise_ns[k]))
                            / period_ns * 100.0;
        if (duty_error_pct[k] > DUTY_LIMIT_PCT || duty_error_pct[k] < -DUTY_LIMIT_PCT)
          fail($sformatf("duty error of period %0d (%s%%) is %.4f points, over %.0f", k + 1, label[k],
                         duty_error_pct[k], DUTY_LIMIT_PCT));
      end
    end

    // Print the worst delays
    if (any_rise) $display("delay_rise_ns = %.4f", worst_rise);
    else $display("delay_rise_ns = none");
    if (any_fall) $display("delay_fall_ns = %.4f", worst_fall);
    else $display("delay_fall_ns = none");

    // Print the largest duty error of each duty, sign kept
    for (int k = 0; k < periods; k++) begin
      bit  repeated;
      bit  found;
      real worst;
      repeated = 0;
      found = 0;
      for (int j = 0; j < k; j++) if (label[j] == label[k]) repeated = 1;
      for (int j = k; j < periods; j++) begin
        if (label[j] == label[k] && measured[j]) begin
          if (!found || (duty_error_pct[j] < 0.0 ? -duty_error_pct[j] : duty_error_pct[j]) > (worst < 0.0 ? -worst : worst))
            worst = duty_error_pct[j];
          found = 1;
        end
      end
      if (!repeated && found) $display("duty_error_%s_pct = %.4f", label[k], worst);
      else if (!repeated) $display("duty_error_%s_pct = none", label[k]);
    end

    // Print every edge
    for (int edge_index = 0; edge_index < 2 * periods; edge_index++) begin
      value = pwm_edge_ns(edge_index);
      if (matched[edge_index])
        $display("edge %s %0d pwm_ns=%.4f out_ns=%.4f delay_ns=%.4f", edge_kind(edge_index), edge_index / 2 + 1, value,
                 matched_ns[edge_index], matched_ns[edge_index] - value);
      else
        $display("edge %s %0d pwm_ns=%.4f out_ns=none delay_ns=none", edge_kind(edge_index), edge_index / 2 + 1, value);
    end
    $display("bench_failures = %0d", bench_failures);
    $finish(0);
  end

endmodule
