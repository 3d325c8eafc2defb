* Link figures
* Sourced after the transient of a link run. It reads v(pwm), v(out),
* v(vtx_s), v(vdd_s), i(vtx_src) and i(vdd_src), and the list $duties of the
* three PWM periods in run order. Every edge search starts from a failing
* value, because a failed meas keeps the old one.
.control

* set thresholds at half of each supply
let pwm_threshold = vecmax(v(vtx_s)) / 2
let out_threshold = vecmax(v(vdd_s)) / 2
let vtx_level = vecmax(v(vtx_s))
let vdd_level = vecmax(v(vdd_s))
let run_end = vecmax(time)

* find the PWM edges
let pwm_rise = vector(3)
let pwm_fall = vector(3)
let period = 0
while period < 3
  let count = period + 1
  let edge = -1
  meas tran edge when v(pwm)=$&pwm_threshold rise=$&count
  let pwm_rise[period] = edge
  let edge = -1
  meas tran edge when v(pwm)=$&pwm_threshold fall=$&count
  let pwm_fall[period] = edge
  let period = period + 1
end
let pwm_period = pwm_rise[1] - pwm_rise[0]

* find the first output edge after each PWM edge
let out_rise = vector(3)
let out_fall = vector(3)
let period = 0
while period < 3
  let start = pwm_rise[period]
  let edge = 1
  meas tran edge when v(out)=$&out_threshold rise=1 from=$&start
  let out_rise[period] = edge
  let start = pwm_fall[period]
  let edge = 1
  meas tran edge when v(out)=$&out_threshold fall=1 from=$&start
  let out_fall[period] = edge
  let period = period + 1
end

* list every output edge, up to 24 of each
let out_rises = vector(24)
let out_falls = vector(24)
let out_rises = out_rises * 0 - 1
let out_falls = out_falls * 0 - 1
let count = 1
while count <= 24
  let edge = -1
  meas tran edge when v(out)=$&out_threshold rise=$&count
  let out_rises[count - 1] = edge
  let edge = -1
  meas tran edge when v(out)=$&out_threshold fall=$&count
  let out_falls[count - 1] = edge
  let count = count + 1
end

* count edges between PWM edges against the one expected
let window_start = vector(7)
let window_rises = vector(7)
let window_falls = vector(7)
let window_start[0] = 0
let window_rises[0] = 0
let window_falls[0] = 0
let period = 0
while period < 3
  let window_start[2 * period + 1] = pwm_rise[period]
  let window_rises[2 * period + 1] = 1
  let window_falls[2 * period + 1] = 0
  let window_start[2 * period + 2] = pwm_fall[period]
  let window_rises[2 * period + 2] = 0
  let window_falls[2 * period + 2] = 1
  let period = period + 1
end
let decode_errors = 0
let window = 0
while window < 7
  let low = window_start[window]
  let high = run_end
  if window < 6
    let high = window_start[window + 1]
  end
  let rises = 0
  let falls = 0
  let count = 0
  while count < 24
    let edge = out_rises[count]
    if edge >= low
      if edge < high
        let rises = rises + 1
      end
    end
    let edge = out_falls[count]
    if edge >= low
      if edge < high
        let falls = falls + 1
      end
    end
    let count = count + 1
  end
  let decode_errors = decode_errors + abs(rises - window_rises[window]) + abs(falls - window_falls[window])
  let window = window + 1
end

* a PWM edge that was not found is an error of its own
let period = 0
while period < 3
  if pwm_rise[period] < 0
    let decode_errors = decode_errors + 1
  end
  if pwm_fall[period] < 0
    let decode_errors = decode_errors + 1
  end
  let period = period + 1
end

* take the worst delay of each edge
let delay_rise = out_rise - pwm_rise
let delay_fall = out_fall - pwm_fall
let delay_rise_ns = vecmax(delay_rise) * 1e9
let delay_fall_ns = vecmax(delay_fall) * 1e9
echo "decode_errors = $&decode_errors"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* print the duty error of each period in points
let period = 0
foreach duty $duties
  let error = ((out_fall[period] - out_rise[period]) - (pwm_fall[period] - pwm_rise[period])) / pwm_period * 100
  echo "duty_error_{$duty}_pct = $&error"
  let period = period + 1
end

* average TX plus RX power over the last period
let from = pwm_rise[2]
let to = pwm_rise[2] + pwm_period
let tx_current = -1
let rx_current = -1
meas tran tx_current avg i(vtx_src) from=$&from to=$&to
meas tran rx_current avg i(vdd_src) from=$&from to=$&to
let power_mw = -(tx_current * vtx_level + rx_current * vdd_level) * 1e3
echo "power_mw = $&power_mw"
.endc
