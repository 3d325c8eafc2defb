// Link stand-in for testbench tests

`timescale 1ps / 1fs

module link_model (
  input  logic pwm,
  output logic out
);

  real rise_ns [10];
  real fall_ns [10];
  int  rises = 0;
  int  falls = 0;
  real extra_ns;
  real unknown_ns;

  function automatic real stub_real(input string name, input real fallback);
    string text;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%f", value) != 1) $fatal(1, "unreadable value '%s' for +%s", text, name);
    return value;
  endfunction

  task automatic drive(input logic value, input real delay_ns);
    #(delay_ns * 1000.0) out = value;
  endtask

  // Read the output delays of every period, a negative one leaving its edge out
  initial begin
    out = 1'b0;
    for (int k = 0; k < 10; k++) begin
      rise_ns[k] = stub_real($sformatf("stub_rise%0d", k), 5.0);
      fall_ns[k] = stub_real($sformatf("stub_fall%0d", k), 5.0);
    end
    extra_ns = stub_real("stub_extra_ns", -1.0);
    unknown_ns = stub_real("stub_unknown_ns", -1.0);
    $display("link stand-in, not the model");
  end

  // Follow pwm with the given delays
  // The count moves first, because a forked task reads its arguments only
  // when it starts.
  always @(posedge pwm) begin
    rises = rises + 1;
    if (rise_ns[rises - 1] >= 0.0) fork drive(1'b1, rise_ns[rises - 1]); join_none
  end

  always @(negedge pwm) begin
    if ($realtime > 0) begin
      falls = falls + 1;
      if (fall_ns[falls - 1] >= 0.0) fork drive(1'b0, fall_ns[falls - 1]); join_none
    end
  end

  // Add a 1 ns pulse of the opposite level, or an unknown level
  initial begin
    #1;
    if (extra_ns >= 0.0) begin
      #(extra_ns * 1000.0 - $realtime);
      out = !out;
      #1000 out = !out;
    end
  end

  initial begin
    #1;
    if (unknown_ns >= 0.0) begin
      #(unknown_ns * 1000.0 - $realtime);
      out = 1'bx;
    end
  end

endmodule
