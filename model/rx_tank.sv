// RX tank envelope

`timescale 1ps / 1fs

module rx_tank (
  input  logic tick,
  input  real  step_ns,
  input  real  env_tx,
  input  real  rx_amp_mv,
  input  real  rx_tank_ns,
  output real  a_rx
);

  bit  ready = 0;
  real step_decay;
  real target;
  real next;

  initial a_rx = 0.0;

  // First-order settling towards the coupled carrier
  // It lands on the target once within 1e-9 mV, so a settled tank sleeps.
  always begin
    @(tick);
    if (!ready) begin
      step_decay = $exp(-step_ns / rx_tank_ns);
      ready = 1;
    end
    target = rx_amp_mv * env_tx;
    next = target + (a_rx - target) * step_decay;
    if (next - target < 1.0e-9 && target - next < 1.0e-9) next = target;
    if (next != a_rx) a_rx <= next;

    // Sleep while settled until the envelope moves
    if (next == target) @(env_tx);
  end

endmodule
