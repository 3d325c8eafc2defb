* RX burst figures
* Sourced after the burst run of rx_mismatch and core. It reads v(out),
* $half_v, and the vectors diff (rect - ref) and input (the carrier at the
* rectifier input). The 40 mV bursts start at 100, 200 and 300 ns, the 10 mV
* bursts fill 400 to 700 ns, and a rising sweep follows. Every search starts
* from a failing value, because a failed meas keeps the old one.
.control

* check that the output and the threshold can be read
let out_top = -1
meas tran out_top max v(out)
let threshold = -1
let threshold = $half_v
let readable = (out_top ge 0) and (threshold gt 0)

* list every output edge, up to 24 of each
let out_rises = vector(24)
let out_falls = vector(24)
let out_rises = out_rises * 0 - 1
let out_falls = out_falls * 0 - 1
let count = 1
while count <= 24
  let edge = -1
  meas tran edge when v(out)=$&threshold rise=$&count
  let out_rises[count - 1] = edge
  let edge = -1
  meas tran edge when v(out)=$&threshold fall=$&count
  let out_falls[count - 1] = edge
  let count = count + 1
end

* A 40 mV burst is decoded when out rises once within it (or 5 ns after it),
* falls once within 60 ns of its end, and makes no other edge before the next
* burst starts.
let missed = 0
let burst = 0
while burst < 3
  let start = 100n + burst * 100n
  let up = 0
  let down = 0
  let edges = 0
  let count = 0
  while count < 24
    let edge = out_rises[count]
    if edge >= start
      if edge < start + 45n
        let up = up + 1
      end
      if edge < start + 100n
        let edges = edges + 1
      end
    end
    let edge = out_falls[count]
    if edge >= start + 40n
      if edge < start + 100n
        let down = down + 1
      end
    end
    if edge >= start
      if edge < start + 100n
        let edges = edges + 1
      end
    end
    let count = count + 1
  end
  if (up ne 1) or (down ne 1) or (edges ne 2)
    let missed = missed + 1
  end
  let burst = burst + 1
end

* count every edge from the first 10 mV burst to the sweep
let toggles = 0
let count = 0
while count < 24
  let edge = out_rises[count]
  if edge >= 400n
    if edge < 700n
      let toggles = toggles + 1
    end
  end
  let edge = out_falls[count]
  if edge >= 400n
    if edge < 700n
      let toggles = toggles + 1
    end
  end
  let count = count + 1
end

* A full edge list may have left edges out, and an unread output has none,
* so both make the counts fail.
if (out_rises[23] ge 0) or (readable eq 0)
  let missed = 3
  let toggles = toggles + 1000
end
echo "missed_40mv = $&missed"
echo "toggles_10mv = $&toggles"

* settle the rectified difference of every burst
let levels40 = vector(3)
let levels10 = vector(4)
let level = -1
meas tran level avg diff from=60n to=100n
let levels10[3] = level
let burst = 0
while burst < 3
  let from = 130n + burst * 100n
  let to = from + 10n
  let level = 1
  meas tran level avg diff from=$&from to=$&to
  let levels40[burst] = level
  let from = from + 300n
  let to = to + 300n
  let level = -1
  meas tran level avg diff from=$&from to=$&to
  let levels10[burst] = level
  let burst = burst + 1
end

* Margins in mV
* The rising trip point is read on the sweep. margin_40mv_mv is how far the
* weakest 40 mV burst lies beyond it, and margin_10mv_mv how far the lowest of
* the idle and 10 mV levels stays short of it. Read on a moving input, the trip
* point lags the static one by the comparator's delay, 0.5 to 2 mV over the
* corners (1 mV at ss_cold), which makes margin_40mv_mv that much pessimistic
* and margin_10mv_mv that much optimistic.
let margin40 = -1000
let margin10 = -1000
let trip = 1000
meas tran trip find diff when v(out)=$&threshold rise=1 from=700n
if trip < 1
  let margin40 = 1000 * (trip - vecmax(levels40))
  let margin10 = 1000 * (vecmin(levels10) - trip)
end
echo "margin_40mv_mv = $&margin40"
echo "margin_10mv_mv = $&margin10"

* Receiver delays
* Each is taken from the crossing of half the burst's carrier amplitude at the
* rectifier input to the output edge, and the worst of the three bursts is
* kept. The carrier is rectified first, so the crossings are within a quarter
* period of the envelope's.
let magnitude = abs(input)
let delay_rise = 1000n
let delay_fall = 1000n
let burst = 0
while burst < 3
  let start = 100n + burst * 100n
  let from = start + 20n
  let to = start + 40n
  let peak = 1
  meas tran peak max magnitude from=$&from to=$&to
  let half_peak = peak / 2
  let carrier_on = -1
  meas tran carrier_on when magnitude=$&half_peak rise=1 from=$&start
  let to = start + 60n
  let carrier_off = -1
  meas tran carrier_off when magnitude=$&half_peak fall=last from=$&from to=$&to
  let out_on = 1
  let out_off = 1
  let count = 23
  while count >= 0
    let edge = out_rises[count]
    if (edge ge carrier_on) and (edge lt start + 100n)
      let out_on = edge
    end
    let edge = out_falls[count]
    if (edge ge carrier_off) and (edge lt start + 100n)
      let out_off = edge
    end
    let count = count - 1
  end
  if burst eq 0
    let delay_rise = out_on - carrier_on
    let delay_fall = out_off - carrier_off
  end
  if out_on - carrier_on > delay_rise
    let delay_rise = out_on - carrier_on
  end
  if out_off - carrier_off > delay_fall
    let delay_fall = out_off - carrier_off
  end
  let burst = burst + 1
end
if readable eq 0
  let delay_rise = 1000n
  let delay_fall = 1000n
end
let rx_delay_rise_ns = delay_rise * 1e9
let rx_delay_fall_ns = delay_fall * 1e9
echo "rx_delay_rise_ns = $&rx_delay_rise_ns"
echo "rx_delay_fall_ns = $&rx_delay_fall_ns"
.endc
