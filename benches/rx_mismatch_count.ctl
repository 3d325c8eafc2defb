* RX mismatch counts
* Sourced after the burst run of rx_mismatch. It reads v(out) and $half_v, with
* 40 mV bursts starting at 100, 200 and 300 ns and 10 mV bursts between 400
* and 700 ns. Both figures start at failing values and are replaced only once
* the output has been read. Edge counts are rounded, because a mean times a
* length is not an exact whole number.
.control

* start from failing values
let missed = 3
let toggles = 1000
let count = 0

* find the output edges
let high = v(out) gt $half_v
let count = length(high)
if count > 10
  let steps = high[1,count-1] - high[0,count-2]
  let stamps = time[1,count-1]
  let rises = steps gt 0.5
  let falls = steps lt -0.5

  * A 40 mV burst is decoded when out rises once within it (or 5 ns after
  * it), falls once within 60 ns of its end, and makes no other edge.
  let counted = 0
  let start = 100n
  repeat 3
    let inside = (stamps ge start) and (stamps lt start + 45n)
    let after = (stamps ge start + 40n) and (stamps lt start + 100n)
    let whole = (stamps ge start) and (stamps lt start + 100n)
    let up = floor(mean(rises * inside) * length(rises) + 0.5)
    let down = floor(mean(falls * after) * length(falls) + 0.5)
    let edges = floor(mean((rises + falls) * whole) * length(rises) + 0.5)
    if (up ne 1) or (down ne 1) or (edges ne 2)
      let counted = counted + 1
    end
    let start = start + 100n
  end
  let missed = counted

  * count every edge from the first 10 mV burst to the sweep
  let window = (stamps ge 400n) and (stamps lt 700n)
  let toggles = floor(mean((rises + falls) * window) * length(rises) + 0.5)
end

echo "missed_40mv = $&missed"
echo "toggles_10mv = $&toggles"
.endc
