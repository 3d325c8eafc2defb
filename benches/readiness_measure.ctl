* Readiness figures
* Sourced after a readiness run. It reads v(out), $half_v (the output
* threshold), $on_v (the burst's start), $rise_v and $fall_v (the envelope's
* half-amplitude times on its rise and fall). The output must rise once from
* the burst's start to its fall and fall once after it, and any other edge is
* an error. Every search starts from a failing value, because a failed meas
* keeps the old one. A missing edge reads 1000 ns, and no edge before the
* burst reads 0 ns as the last one.
.control

* check that the output and the settings can be read
let out_top = -1
meas tran out_top max v(out)
let run_end = vecmax(time)
let threshold = -1
let threshold = $half_v
let burst_start = -1
let burst_start = $on_v
let rise_half = -1
let rise_half = $rise_v
let fall_half = -1
let fall_half = $fall_v
let readable = (out_top ge 0) and (threshold gt 0) and (burst_start gt 0)
let readable = readable and (rise_half ge burst_start) and (fall_half gt rise_half) and (fall_half lt run_end)

* count the edges before the burst, in it and after it, up to 20 each way
let before = 0
let last_before = 0
let inside_rises = 0
let inside_falls = 0
let after_rises = 0
let after_falls = 0
let first_rise = -1
let first_fall = -1
let count = 1
let searching = readable
while searching and (count le 20)
  let edge = -1
  meas tran edge when v(out)=$&threshold rise=$&count
  let found_rise = edge gt 0
  if found_rise and (edge lt burst_start)
    let before = before + 1
    let last_before = max(last_before, edge)
  end
  if found_rise and (edge ge burst_start) and (edge lt fall_half)
    let inside_rises = inside_rises + 1
    if first_rise lt 0
      let first_rise = edge
    end
  end
  if found_rise and (edge ge fall_half)
    let after_rises = after_rises + 1
  end
  let edge = -1
  meas tran edge when v(out)=$&threshold fall=$&count
  let found_fall = edge gt 0
  if found_fall and (edge lt burst_start)
    let before = before + 1
    let last_before = max(last_before, edge)
  end
  if found_fall and (edge ge burst_start) and (edge lt fall_half)
    let inside_falls = inside_falls + 1
  end
  if found_fall and (edge ge fall_half)
    let after_falls = after_falls + 1
    if first_fall lt 0
      let first_fall = edge
    end
  end
  let searching = found_rise or found_fall
  let count = count + 1
end

* take the delays from the envelope's half-amplitude times
let delay_rise_ns = 1000
if first_rise gt 0
  let delay_rise_ns = (first_rise - rise_half) * 1e9
end
let delay_fall_ns = 1000
if first_fall gt 0
  let delay_fall_ns = (first_fall - fall_half) * 1e9
end

* count what differs from one rise in the burst and one fall after it
let burst_edge_errors = abs(inside_rises - 1) + inside_falls + after_rises + abs(after_falls - 1)
if (readable eq 0) or searching
  let burst_edge_errors = 1000
  let before = 1000
  let last_before = 1000u
end
let last_edge_before_ns = last_before * 1e9
echo "edges_before_burst = $&before"
echo "last_edge_before_ns = $&last_edge_before_ns"
echo "burst_edge_errors = $&burst_edge_errors"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
