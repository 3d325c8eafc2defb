// TX oscillator envelope

`timescale 1ps / 1fs

module tx_oscillator (
  input  logic tick,
  input  real  step_ns,
  input  logic pwm,
  input  real  tx_on_ns,
  input  real  tx_seed_frac,
  input  real  tx_grow_ns,
  input  real  tx_off_ns,
  input  real  tx_ring_ns,
  output real  env_tx
);

  real env = 0.0;
  bit  running = 0;
  bit  start_pending = 0;
  bit  stop_pending = 0;
  real start_ns;
  real stop_ns;
  real now_ns;
  real from_ns;
  bit  ready = 0;
  real step_gain;
  real step_decay;

  initial env_tx = 0.0;

  // Logistic growth while keyed, exponential ring-down after
  function real advance(input real value, input real span_ns, input bit grow);
    real gain;
    if (span_ns <= 0.0) return value;
    if (grow) begin
      gain = $exp(span_ns / tx_grow_ns);
      return value * gain / (1.0 - value + value * gain);
    end
    return value * $exp(-span_ns / tx_ring_ns);
  endfunction

  // Key on after tx_on_ns
  // A rising edge that comes before the pending stop leaves the oscillator
  // running, with no new seed.
  always @(posedge pwm) begin
    if (stop_pending && $realtime / 1000.0 + tx_on_ns <= stop_ns)
      stop_pending = 0;
    else begin
      start_ns = $realtime / 1000.0 + tx_on_ns;
      start_pending = 1;
    end
  end

  // Key off after tx_off_ns
  // A pulse shorter than tx_on_ns - tx_off_ns never starts the oscillator.
  always @(negedge pwm) begin
    if (start_pending && $realtime / 1000.0 + tx_off_ns <= start_ns)
      start_pending = 0;
    else begin
      stop_ns = $realtime / 1000.0 + tx_off_ns;
      stop_pending = 1;
    end
  end

  always begin
    @(tick);
    if (!ready) begin
      step_gain = $exp(step_ns / tx_grow_ns);
      step_decay = $exp(-step_ns / tx_ring_ns);
      ready = 1;
    end

    // Split the step at keying instants
    if (start_pending || stop_pending) begin
      now_ns = $realtime / 1000.0;
      from_ns = now_ns - step_ns;
      while ((start_pending && start_ns <= now_ns) || (stop_pending && stop_ns <= now_ns)) begin
        if (start_pending && start_ns <= now_ns && !(stop_pending && stop_ns < start_ns)) begin
          env = advance(env, start_ns - from_ns, running);
          from_ns = start_ns;
          env = tx_seed_frac;
          running = 1;
          start_pending = 0;
        end else begin
          env = advance(env, stop_ns - from_ns, running);
          from_ns = stop_ns;
          running = 0;
          stop_pending = 0;
        end
      end
      env = advance(env, now_ns - from_ns, running);
    end

    // Whole step
    // The envelope lands on 1 or 0 once within 1e-12, so a settled
    // oscillator sleeps.
    else if (running) begin
      env = env * step_gain / (1.0 - env + env * step_gain);
      if (1.0 - env < 1.0e-12) env = 1.0;
    end else if (env != 0.0) begin
      env = env * step_decay;
      if (env < 1.0e-12) env = 0.0;
    end

    if (env != env_tx) env_tx <= env;

    // Sleep while off or settled until the next PWM edge
    if (!start_pending && !stop_pending && (running ? env == 1.0 : env == 0.0)) @(pwm);
  end

endmodule
