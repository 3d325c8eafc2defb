* RX burst figures
.control

* check that the output and the threshold can be read
* The deck that sources this file sets $half_v and the vectors diff
* (rect - ref) and input (the carrier at the rectifier input). Every search
* below starts from a failing value, because a failed meas keeps the old one.
let out_top = -1
meas tran out_top max v(out)
let threshold = -1
let threshold = $half_v
let readable = (out_top ge 0) and (threshold gt 0)

* list every output edge, up to 12 of each
let out_rises = vector(12)
let out_falls = vector(12)
let out_rises = out_rises * 0 - 1
let out_falls = out_falls * 0 - 1
let count = 1
while count <= 12
  let edge = -1
  meas tran edge when v(out)=$&threshold rise=$&count
  let out_rises[count - 1] = edge
  let edge = -1
  meas tran edge when v(out)=$&threshold fall=$&count
  let out_falls[count - 1] = edge
  let count = count + 1
end

* sort the edges into the burst, the idle and 10 mV stretches and the ramp
* The deck's envelope is idle up to 20 ns, holds 40 mV from 20 to 60 ns and
* 10 mV from 100 to 140 ns, and ramps from 10 mV up and back down from
* 170 ns on. The 40 mV burst is decoded when out rises once within it (or
* 5 ns after it), falls once within 40 ns of its end, and makes no other
* edge before 100 ns.
let up = 0
let down = 0
let burst_edges = 0
let toggles = 0
let ramp_rises = 0
let ramp_falls = 0
let ramp_rise = 1
let ramp_fall = -1
let count = 0
while count < 12
  let edge = out_rises[count]
  if (edge ge 20n) and (edge lt 65n)
    let up = up + 1
  end
  if (edge ge 20n) and (edge lt 100n)
    let burst_edges = burst_edges + 1
  end
  if ((edge ge 0) and (edge lt 20n)) or ((edge ge 100n) and (edge lt 170n))
    let toggles = toggles + 1
  end
  if edge ge 170n
    let ramp_rises = ramp_rises + 1
    let ramp_rise = edge
  end
  let edge = out_falls[count]
  if (edge ge 60n) and (edge lt 100n)
    let down = down + 1
  end
  if (edge ge 20n) and (edge lt 100n)
    let burst_edges = burst_edges + 1
  end
  if ((edge ge 0) and (edge lt 20n)) or ((edge ge 100n) and (edge lt 170n))
    let toggles = toggles + 1
  end
  if edge ge 170n
    let ramp_falls = ramp_falls + 1
    let ramp_fall = edge
  end
  let count = count + 1
end
let missed = 1
if (up eq 1) and (down eq 1) and (burst_edges eq 2)
  let missed = 0
end

* A full edge list may have left edges out, and an unread output has none,
* so both make the counts fail.
if (out_rises[11] ge 0) or (out_falls[11] ge 0) or (readable eq 0)
  let missed = 1
  let toggles = toggles + 1000
end
echo "missed_40mv = $&missed"
echo "toggles_10mv = $&toggles"

* settle the rectified difference at idle and at each level
let idle = -1
meas tran idle avg diff from=10n to=20n
let level40 = 1
meas tran level40 avg diff from=50n to=60n
let level10 = -1
meas tran level10 avg diff from=130n to=140n

* Trip points and the split's step
* The ramp must make out rise once and fall once. Each trip is the
* difference averaged over the nanosecond that ends 0.5 ns before the edge,
* which takes out the ripple at twice the carrier and leaves out the step
* that the replica split makes at the edge. Read on the moving ramp, each
* lags the static trip by the comparator's delay, so both margins read that
* much low. The step is the change from just before the edge to 12 ns
* after it, less the ramp's own change over that time, taken from the
* 13 ns before the edge.
let trip_rise = -1
let trip_fall = 1
let step_rise = 1
let step_fall = -1
if (readable eq 1) and (ramp_rises eq 1) and (ramp_falls eq 1) and (ramp_fall gt ramp_rise)
  let from = ramp_rise - 1.5n
  let to = ramp_rise - 0.5n
  meas tran trip_rise avg diff from=$&from to=$&to
  let from = ramp_rise - 14.5n
  let to = ramp_rise - 13.5n
  let before = 1
  meas tran before avg diff from=$&from to=$&to
  let from = ramp_rise + 11.5n
  let to = ramp_rise + 12.5n
  let after = 1
  meas tran after avg diff from=$&from to=$&to
  let step_rise = (after - trip_rise) - (trip_rise - before)
  let from = ramp_fall - 1.5n
  let to = ramp_fall - 0.5n
  meas tran trip_fall avg diff from=$&from to=$&to
  let from = ramp_fall - 14.5n
  let to = ramp_fall - 13.5n
  let before = -1
  meas tran before avg diff from=$&from to=$&to
  let from = ramp_fall + 11.5n
  let to = ramp_fall + 12.5n
  let after = -1
  meas tran after avg diff from=$&from to=$&to
  let step_fall = (after - trip_fall) - (trip_fall - before)
end
let trip_rise_mv = 1000 * trip_rise
let trip_fall_mv = 1000 * trip_fall
let hysteresis_mv = 500 * (step_fall - step_rise)
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* Margins in mV
* Every level and trip is brought to the output-low state of the split
* before it is compared, so the hysteresis is taken out of both margins.
* The 40 mV level is read with the output high, so the rising edge's step is
* taken back out of it. The falling trip is read with the output high, so
* the falling edge's step is added to it. margin_40mv_mv is how far the
* 40 mV level lies beyond the rising trip, margin_10mv_mv how far the lower
* of the idle and 10 mV levels stays short of the falling trip, and
* margin_idle_mv the same for the idle level alone. A step of the wrong
* sign, which the split never makes, fails every margin.
let fall_low = trip_fall + step_fall
let margin40 = 1000 * (trip_rise - level40 + step_rise)
let margin10 = 1000 * (level10 - fall_low)
if idle lt level10
  let margin10 = 1000 * (idle - fall_low)
end
let margin_idle = 1000 * (idle - fall_low)
if (step_rise gt 0) or (step_fall lt 0)
  let margin40 = -1000
  let margin10 = -1000
  let margin_idle = -1000
end
echo "margin_40mv_mv = $&margin40"
echo "margin_10mv_mv = $&margin10"
echo "margin_idle_mv = $&margin_idle"

* Receiver delays
* Each is taken from the crossing of half the burst's carrier amplitude at
* the rectifier input to the output edge. The carrier is rectified first,
* so the crossings are within a quarter period of the envelope's.
let magnitude = abs(input)
let peak = 0
meas tran peak max magnitude from=40n to=60n
let half_peak = peak / 2
let carrier_on = -1
let carrier_off = -1
if peak gt 0
  meas tran carrier_on when magnitude=$&half_peak rise=1 from=20n
  meas tran carrier_off when magnitude=$&half_peak fall=last from=40n to=80n
end
let out_on = 1
let out_off = 1
let count = 11
while count >= 0
  let edge = out_rises[count]
  if (edge ge carrier_on) and (edge lt 100n)
    let out_on = edge
  end
  let edge = out_falls[count]
  if (edge ge carrier_off) and (edge lt 100n)
    let out_off = edge
  end
  let count = count - 1
end
let delay_rise = out_on - carrier_on
let delay_fall = out_off - carrier_off
if (readable eq 0) or (carrier_on lt 20n) or (carrier_off lt 40n)
  let delay_rise = 1000n
  let delay_fall = 1000n
end
let rx_delay_rise_ns = delay_rise * 1e9
let rx_delay_fall_ns = delay_fall * 1e9
echo "rx_delay_rise_ns = $&rx_delay_rise_ns"
echo "rx_delay_fall_ns = $&rx_delay_fall_ns"
.endc
