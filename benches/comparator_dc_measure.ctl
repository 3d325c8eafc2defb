* Comparator trips and hysteresis
.control

* check that the threshold and both sweeps can be read
* The deck that sources this file sets $half_v and, for the sweeps named
* first and second, the vectors NAME_time, NAME_shift (the source between
* rect and the comparator's input), NAME_delta (ref less that input) and
* NAME_out. One sweep must make out rise and the other make it fall, in
* either order. A missing vector leaves its count at -1, because a failed
* let keeps the old value.
let threshold = -1
let threshold = $half_v
let readable = threshold gt 0
foreach sweep first second
  let points = -1
  let points = length({$sweep}_out)
  foreach part time shift delta
    let others = -2
    let others = length({$sweep}_{$part})
    if (points lt 3) or (points ne others)
      let readable = 0
    end
  end
end

* find where out crosses half vdd in each sweep
* A sweep is kept only if out starts low and ends high while delta rises
* and the shift falls, or the other way round, and crosses exactly once.
* Its trip is the shift at the crossing, where the shift must move by no
* more than 5 mV/us, so that the comparator's delay of about 12 ns moves
* the trip by 0.06 mV at most. The comparator's own threshold is delta on
* the branch ahead of the edge, so it is taken from ref - rect 20 ns before
* the crossing, less the trip, because the split moves ref within a few ns
* of the edge.
let lead = 20n
let rise_trip = 1
let fall_trip = 1
let up_threshold = 1
let down_threshold = 1
let rise_found = 0
let fall_found = 0
if readable
  foreach sweep first second
    let moment = {$sweep}_time
    let shift = {$sweep}_shift
    let delta = {$sweep}_delta
    let out = {$sweep}_out
    let last = length(out) - 1
    let rising = delta[last] gt delta[0]
    let shift_falls = shift[last] lt shift[0]
    let starts_high = out[0] ge threshold
    let ends_high = out[last] ge threshold
    let crossings = 0
    let trip = 1
    let edge = -1
    let rate = 1g
    let index = 1
    while index le last
      let before = out[index - 1] ge threshold
      let after = out[index] ge threshold
      if before ne after
        let crossings = crossings + 1
        let share = (threshold - out[index - 1]) / (out[index] - out[index - 1])
        let trip = shift[index - 1] + share * (shift[index] - shift[index - 1])
        let edge = moment[index - 1] + share * (moment[index] - moment[index - 1])
        let rate = abs(shift[index] - shift[index - 1]) / (moment[index] - moment[index - 1])
      end
      let index = index + 1
    end
    let early = moment le (edge - lead)
    let ahead = floor(length(moment) * mean(early) + 0.5) - 1
    let kept = (crossings eq 1) and (rising eq ends_high) and (rising ne starts_high)
    if kept and (shift_falls eq rising) and (rate le 5k) and (ahead ge 0)
      let own = delta[ahead] + shift[ahead] - trip
      if rising
        let rise_trip = trip
        let up_threshold = own
        let rise_found = rise_found + 1
      else
        let fall_trip = trip
        let down_threshold = own
        let fall_found = fall_found + 1
      end
    end
  end
end

* Trips and thresholds in mV
* Any sweep that was not read or not kept makes every figure fail: 1000 for
* the trips and thresholds, and -1000 for the hysteresis, which fails a
* lower limit and, by its sign, a lone upper one.
let trip_rise_mv = 1000
let trip_fall_mv = 1000
let hysteresis_mv = -1000
let cmp_up_mv = 1000
let cmp_dn_mv = 1000
let cmp_hysteresis_mv = 1000
let cmp_offset_mv = 1000
if (rise_found eq 1) and (fall_found eq 1)
  let trip_rise_mv = 1000 * rise_trip
  let trip_fall_mv = 1000 * fall_trip
  let hysteresis_mv = trip_fall_mv - trip_rise_mv
  let cmp_up_mv = 1000 * up_threshold
  let cmp_dn_mv = 1000 * down_threshold
  * Thresholds within 0.05 mV of each other are given as their mean. The
  * comparator's delay on the ramp alone moves them apart by up to that
  * much, and the model stops on a falling threshold above the rising one.
  if abs(cmp_up_mv - cmp_dn_mv) lt 0.05
    let cmp_up_mv = (cmp_up_mv + cmp_dn_mv) / 2
    let cmp_dn_mv = cmp_up_mv
  end
  let cmp_hysteresis_mv = cmp_up_mv - cmp_dn_mv
  let cmp_offset_mv = (cmp_up_mv + cmp_dn_mv) / 2
end
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "cmp_up_mv = $&cmp_up_mv"
echo "cmp_dn_mv = $&cmp_dn_mv"
echo "cmp_hysteresis_mv = $&cmp_hysteresis_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
set hysteresis_v = "$&hysteresis_mv"
.endc
