// RX hysteretic comparator

`timescale 1ps / 1fs

module rx_comparator (
  input  logic tick,
  input  real  step_ns,
  input  real  delta_mv,
  input  real  cmp_up_mv,
  input  real  cmp_dn_mv,
  input  real  cmp_rise_ns,
  input  real  cmp_fall_ns,
  output logic out
);

  int  samples = 0;
  bit  decision = 0;
  int  serial = 0;
  real previous_mv;
  real sample_ns;
  real cross_ns;

  initial out = 1'b0;

  // Drive out at its due time unless a newer decision took its place
  task automatic drive(input logic value, input real due_ns, input int ticket);
    real wait_ps;
    wait_ps = due_ns * 1000.0 - $realtime;
    if (wait_ps > 0.0) #(wait_ps);
    if (ticket == serial) out = value;
  endtask

  // Crossing time between the last two samples
  function real crossing(input real threshold_mv);
    sample_ns = $realtime / 1000.0 - step_ns;
    if (samples < 3) return sample_ns;
    return sample_ns - step_ns * (delta_mv - threshold_mv) / (delta_mv - previous_mv);
  endfunction

  // Decide with hysteresis, then delay the output
  // Each sample is the rectifier output of the previous step. The first step
  // sees the rectifier before it has settled, so it is skipped. A decision
  // that reverses before out has moved cancels it, as a real comparator
  // swallows a pulse shorter than its delay.
  always begin
    @(tick);
    if (samples < 3) samples = samples + 1;
    if (samples == 2 || (samples == 3 && delta_mv != previous_mv)) begin
      if (!decision && delta_mv > cmp_up_mv) begin
        decision = 1;
        cross_ns = crossing(cmp_up_mv);
        serial = serial + 1;
        if (out !== 1'b1) fork drive(1'b1, cross_ns + cmp_rise_ns, serial); join_none
      end else if (decision && delta_mv < cmp_dn_mv) begin
        decision = 0;
        cross_ns = crossing(cmp_dn_mv);
        serial = serial + 1;
        if (out !== 1'b0) fork drive(1'b0, cross_ns + cmp_fall_ns, serial); join_none
      end
    end
    previous_mv = delta_mv;

    // Sleep while the input holds still
    if (samples == 3) @(delta_mv);
  end

endmodule
