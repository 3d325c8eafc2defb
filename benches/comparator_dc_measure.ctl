* Comparator thresholds
* Sourced after the two DC sweeps of comparator_dc. It reads $half_v and the
* vectors first_delta, first_out, second_delta and second_out: one sweep of
* delta = ref - rect_in upwards and one downwards, in either order. A missing
* vector leaves its count at -1, because a failed let keeps the old value.
.control

* check that the threshold and both sweeps can be read
let threshold = -1
let threshold = $half_v
let readable = threshold gt 0
foreach sweep first second
  let points = -1
  let points = length({$sweep}_out)
  let deltas = -2
  let deltas = length({$sweep}_delta)
  if (points lt 2) or (points ne deltas)
    let readable = 0
  end
end

* find where out crosses half vdd in each sweep
* A sweep is kept only if out starts low and ends high while delta rises,
* or the other way round while it falls, and crosses exactly once.
let up_trip = 1
let down_trip = 1
let up_found = 0
let down_found = 0
if readable
  foreach sweep first second
    let delta = {$sweep}_delta
    let out = {$sweep}_out
    let last = length(out) - 1
    let rising = delta[last] gt delta[0]
    let starts_high = out[0] ge threshold
    let ends_high = out[last] ge threshold
    let crossings = 0
    let trip = 1
    let index = 1
    while index le last
      let before = out[index - 1] ge threshold
      let after = out[index] ge threshold
      if before ne after
        let crossings = crossings + 1
        let share = (threshold - out[index - 1]) / (out[index] - out[index - 1])
        let trip = delta[index - 1] + share * (delta[index] - delta[index - 1])
      end
      let index = index + 1
    end
    if (crossings eq 1) and (rising eq ends_high) and (rising ne starts_high)
      if rising
        let up_trip = trip
        let up_found = up_found + 1
      else
        let down_trip = trip
        let down_found = down_found + 1
      end
    end
  end
end

* Thresholds in mV
* Any sweep that was not read or not kept makes every figure 1000.
let cmp_up_mv = 1000
let cmp_dn_mv = 1000
let cmp_hysteresis_mv = 1000
let cmp_offset_mv = 1000
if (up_found eq 1) and (down_found eq 1)
  * Trips within a hundredth of a step were read between the same two
  * points, so both take their mean. Otherwise rounding prints a negative
  * hysteresis of 1e-10 mV where the comparator has none.
  let step = abs(first_delta[1] - first_delta[0])
  if abs(up_trip - down_trip) lt 0.01 * step
    let up_trip = (up_trip + down_trip) / 2
    let down_trip = up_trip
  end
  let cmp_up_mv = 1000 * up_trip
  let cmp_dn_mv = 1000 * down_trip
  let cmp_hysteresis_mv = cmp_up_mv - cmp_dn_mv
  let cmp_offset_mv = (cmp_up_mv + cmp_dn_mv) / 2
end
echo "cmp_up_mv = $&cmp_up_mv"
echo "cmp_dn_mv = $&cmp_dn_mv"
echo "cmp_hysteresis_mv = $&cmp_hysteresis_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
.endc
