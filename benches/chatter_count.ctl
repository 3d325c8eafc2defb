* Chatter count
* Sourced after the chatter run. It reads v(out), $half_v, $draws_v and
* $period_v. The output must rise once in the first 123 ns, then fall once
* and rise once in each draw, a period of the envelope counted from 100 ns
* into its 40 mV hold (123 ns into the run). Every other edge is an extra
* edge. A draw whose edges cannot be read counts 1000.
.control

* check that the output and the settings can be read
let out_top = -1
meas tran out_top max v(out)
let threshold = -1
let threshold = $half_v
let draws = -1
let draws = $draws_v
let period = -1
let period = $period_v
let readable = (out_top ge 0) and (threshold gt 0) and (draws ge 1) and (period gt 0)

* count each draw's edges, up to 20 each way
let extra_total = 0
let extra_worst = 0
let draw = 0
while readable and (draw lt draws)
  let start = 123n + draw * period
  let finish = start + period
  let rises = 0
  let falls = 0
  let count = 1
  let searching = 1
  while searching and (count le 20)
    let edge = -1
    meas tran edge when v(out)=$&threshold rise=$&count from=$&start to=$&finish
    let found_rise = edge gt 0
    let edge = -1
    meas tran edge when v(out)=$&threshold fall=$&count from=$&start to=$&finish
    let found_fall = edge gt 0
    let rises = rises + found_rise
    let falls = falls + found_fall
    let searching = found_rise or found_fall
    let count = count + 1
  end
  let extra = abs(rises - 1) + abs(falls - 1)
  if searching
    let extra = 1000
  end
  let number = draw + 1
  echo "extra_edges_$&number = $&extra"
  let extra_total = extra_total + extra
  if extra gt extra_worst
    let extra_worst = extra
  end
  let draw = draw + 1
end

* the first rise, before the first draw
let first = -1
meas tran first when v(out)=$&threshold rise=1
let second = -1
meas tran second when v(out)=$&threshold rise=2 to=123n
if (readable eq 0) or (first lt 0) or (first gt 123n) or (second gt 0)
  let extra_total = extra_total + 1000
  let extra_worst = 1000
end
echo "extra_edges_total = $&extra_total"
echo "extra_edges_worst = $&extra_worst"
.endc
