* Carrier figures
* Sourced after the transient of a carrier run with two bursts, each at least
* 100 ns long. It reads the vectors named in the lists below. Every figure
* starts from a failing value, because a failed meas keeps the old one.
.control

* list the devices as gate, drain, source and body
set device_name = ( sw1p sw1n clamp1p clamp1n replica1 fast1np fast1nn fast1pp fast1pn run1n run1p in1n in1p clampdrv1n clampdrv1p )
set device_gate = ( g1p g1n clamp1 clamp1 h1 fast fast fast_b fast_b comp comp_b pwmb pwmb a1 a1 )
set device_drain = ( d1p d1n g1p g1n h1 g1p g1n g1p g1n r1 r1 a1 a1 clamp1 clamp1 )
set device_source = ( zero zero zero zero zero h1 h1 h1 h1 h1 h1 zero vtx zero vtx )
set device_body = ( zero zero zero zero zero zero zero vtx vtx zero vtx zero vtx zero vtx )
set device_name = ( $device_name sw2p sw2n clamp2p clamp2n replica2 fast2pp fast2pn run2p in2n in2p clampdrv2n clampdrv2p )
set device_gate = ( $device_gate g2p g2n clamp2 clamp2 h2 fast_b fast_b comp_b pwmb pwmb a2 a2 )
set device_drain = ( $device_drain d2p d2n g2p g2n h2 g2p g2n r2 a2 a2 clamp2 clamp2 )
set device_source = ( $device_source stack_b stack_b stack_b stack_b stack_b h2 h2 h2 stack_b vtx stack_b vtx )
set device_body = ( $device_body stack_b stack_b stack_b stack_b stack_b vtx vtx vtx stack_b vtx stack_b vtx )
set device_name = ( $device_name sw3p sw3n clamp3p clamp3n replica3 fast3np fast3nn fast3pp fast3pn run3n run3p in3n in3p clampdrv3n clampdrv3p )
set device_gate = ( $device_gate g3p g3n clamp3 clamp3 h3 fast fast fast_b fast_b comp comp_b pwmi pwmi a3 a3 )
set device_drain = ( $device_drain d3p d3n g3p g3n h3 g3p g3n g3p g3n r3 r3 a3 a3 clamp3 clamp3 )
set device_source = ( $device_source stack_top stack_top stack_top stack_top stack_top h3 h3 h3 h3 h3 h3 zero vtx zero vtx )
set device_body = ( $device_body stack_top stack_top stack_top stack_top stack_top zero zero vtx vtx zero vtx zero vtx zero vtx )
set device_name = ( $device_name feed1 feed2 feed3 return logic )
set device_gate = ( $device_gate vtx vtx zero zero vtx )
set device_drain = ( $device_drain h1 h2 h3 stack_b zero )
set device_source = ( $device_source vtx vtx zero zero vtx )
set device_body = ( $device_body vtx vtx zero zero vtx )

* list the capacitors by their two plates
set plate_one = ( kick kick_b kick kick_b kick kick_b comp comp comp_b h1 h2 h3 comp comp d1n d1p d2n d2p d3n d3p d1p d1n d2p d2n )
set plate_two = ( d1p d1n d2p d2n d3p d3n h1 h2 h3 zero stack_b stack_top stack_a stack_b g1p g1n g2p g2n g3p g3n d2p d2n d3p d3n )

* find the PWM edges
let zero = time * 0
let run_end = vecmax(time)
let pwm_threshold = vecmax(vtx) / 2
let pwm_rise_1 = -1
let pwm_rise_2 = -1
let pwm_fall_1 = -1
let pwm_fall_2 = -1
meas tran pwm_rise_1 when pwm=$&pwm_threshold rise=1
meas tran pwm_rise_2 when pwm=$&pwm_threshold rise=2
meas tran pwm_fall_1 when pwm=$&pwm_threshold fall=1
meas tran pwm_fall_2 when pwm=$&pwm_threshold fall=2
let time_points = length(time)
echo "time_points = $&time_points"

* take the settled amplitude over the last 80 ns of the first burst
let carrier = rx_p - rx_n
let envelope = abs(carrier)
let settle_from = pwm_fall_1 - 80n
let settle_to = pwm_fall_1 - 2n
let carrier_max = 0
let carrier_min = 0
meas tran carrier_max max carrier from=$&settle_from to=$&settle_to
meas tran carrier_min min carrier from=$&settle_from to=$&settle_to
let amplitude = (carrier_max - carrier_min) / 2
let carrier_peak_mv = amplitude * 1e3

* count 100 carrier periods
let first_crossing = 0
let last_crossing = 0
meas tran first_crossing when carrier=0 rise=1 td=$&settle_from
meas tran last_crossing when carrier=0 rise=101 td=$&settle_from
let carrier_ghz = 0
if last_crossing gt first_crossing
  let carrier_ghz = 100 / (last_crossing - first_crossing) / 1e9
end
echo "carrier_peak_mv = $&carrier_peak_mv"
echo "carrier_ghz = $&carrier_ghz"

* time each start to 50% of the settled amplitude
let level_start = 0.5 * amplitude
let envelope_rise_1 = 1
let envelope_rise_2 = 1
meas tran envelope_rise_1 when envelope=$&level_start rise=1 td=$&pwm_rise_1
meas tran envelope_rise_2 when envelope=$&level_start rise=1 td=$&pwm_rise_2
let start_1_ns = (envelope_rise_1 - pwm_rise_1) * 1e9
let start_2_ns = (envelope_rise_2 - pwm_rise_2) * 1e9
let pair = vector(2)
let pair[0] = start_1_ns
let pair[1] = start_2_ns
let start_ns = vecmax(pair)
if amplitude le 0
  let start_ns = 1e6
end
echo "start_1_ns = $&start_1_ns"
echo "start_2_ns = $&start_2_ns"
echo "start_ns = $&start_ns"

* time each stop to the last envelope peak above 10%
let level_stop = 0.1 * amplitude
let above = (envelope gt level_stop) * (time gt pwm_fall_1) * (time lt pwm_rise_2)
let stop_1_ns = (vecmax(above * time) - pwm_fall_1) * 1e9
let above = (envelope gt level_stop) * (time gt pwm_fall_2)
let stop_2_ns = (vecmax(above * time) - pwm_fall_2) * 1e9
let pair[0] = stop_1_ns
let pair[1] = stop_2_ns
let stop_ns = vecmax(pair)
if vecmin(pair) le 0
  let stop_ns = 1e6
end
if pwm_rise_2 le pwm_fall_1
  let stop_ns = 1e6
end
echo "stop_ns = $&stop_ns"

* take each stage's gate swing away from its source
let swing_1p = g1p
let swing_1n = g1n
let swing_2p = g2p - stack_b
let swing_2n = g2n - stack_b
let swing_3p = stack_top - g3p
let swing_3n = stack_top - g3n
let hold_1 = h1
let hold_2 = h2 - stack_b
let hold_3 = stack_top - h3

* find the end of the start window
let window_end = -1
meas tran window_end when fast=$&pwm_threshold fall=1 td=$&pwm_rise_1

* time each stage's release to half its bias, and read the bias it reached
let release = vector(3)
let fraction = vector(3)
let stage = 1
while stage le 3
  let bias = 0
  meas tran bias find hold_{$&stage} at=$&pwm_rise_1
  let level = bias / 2
  let cross_p = -1
  let cross_n = -1
  meas tran cross_p when swing_{$&stage}p=$&level rise=1 td=$&pwm_rise_1
  meas tran cross_n when swing_{$&stage}n=$&level rise=1 td=$&pwm_rise_1
  let pair[0] = cross_p
  let pair[1] = cross_n
  let release[stage - 1] = vecmax(pair)
  if vecmin(pair) lt 0
    let release[stage - 1] = -1
  end
  let reach_p = 0
  let reach_n = 0
  meas tran reach_p find swing_{$&stage}p at=$&window_end
  meas tran reach_n find swing_{$&stage}n at=$&window_end
  let pair[0] = reach_p
  let pair[1] = reach_n
  let share = 0
  if bias gt 0
    let share = vecmin(pair) / bias
  end
  if window_end le pwm_rise_1
    let share = 0
  end
  let fraction[stage - 1] = share
  let stage = stage + 1
end
let release_skew_ps = (vecmax(release) - vecmin(release)) * 1e12
if vecmin(release) lt 0
  let release_skew_ps = 1e6
end
let kick_fraction_1 = fraction[0]
let kick_fraction_2 = fraction[1]
let kick_fraction_3 = fraction[2]
echo "release_skew_ps = $&release_skew_ps"
echo "kick_fraction_1 = $&kick_fraction_1"
echo "kick_fraction_2 = $&kick_fraction_2"
echo "kick_fraction_3 = $&kick_fraction_3"

* take the lowest nodes A and B through 20 ns of each start
let stack_a_min_1_v = -1
let stack_b_min_1_v = -1
let stack_a_min_2_v = -1
let stack_b_min_2_v = -1
let to = pwm_rise_1 + 20n
meas tran stack_a_min_1_v min stack_a from=$&pwm_rise_1 to=$&to
meas tran stack_b_min_1_v min stack_b from=$&pwm_rise_1 to=$&to
let to = pwm_rise_2 + 20n
meas tran stack_a_min_2_v min stack_a from=$&pwm_rise_2 to=$&to
meas tran stack_b_min_2_v min stack_b from=$&pwm_rise_2 to=$&to
echo "stack_a_min_1_v = $&stack_a_min_1_v"
echo "stack_b_min_1_v = $&stack_b_min_1_v"
echo "stack_a_min_2_v = $&stack_a_min_2_v"
echo "stack_b_min_2_v = $&stack_b_min_2_v"

* split the stack voltage between the stages while keyed on
let mean_b = 0
let mean_a = 0
let mean_top = -1
meas tran mean_b avg stack_b from=$&settle_from to=$&settle_to
meas tran mean_a avg stack_a from=$&settle_from to=$&settle_to
meas tran mean_top avg stack_top from=$&settle_from to=$&settle_to
let share_1_pct = 100 * mean_b / mean_top
let share_2_pct = 100 * (mean_a - mean_b) / mean_top
let share_3_pct = 100 * (mean_top - mean_a) / mean_top
echo "stack_a_v = $&mean_a"
echo "stack_b_v = $&mean_b"
echo "share_1_pct = $&share_1_pct"
echo "share_2_pct = $&share_2_pct"
echo "share_3_pct = $&share_3_pct"

* take every device's peaks over the whole run
let vds_peak_v = 0
let vgs_peak_v = 0
let vgd_peak_v = 0
let peak = vector(4)
let index = 0
foreach name $device_name
  let index = index + 1
  set gate = $device_gate[$&index]
  set drain = $device_drain[$&index]
  set source = $device_source[$&index]
  set body = $device_body[$&index]
  let peak = peak * 0 + 99
  let peak[0] = vecmax(abs($drain - $source))
  let peak[1] = vecmax(abs($body - $drain))
  let peak[2] = vecmax(abs($body - $source))
  let pair[0] = vds_peak_v
  let pair[1] = vecmax(peak[0,2])
  let vds_peak_v = vecmax(pair)
  if pair[1] ge vds_peak_v
    set vds_device = $name
  end
  let gate_source = 99
  let gate_source = vecmax(abs($gate - $source))
  let pair[0] = vgs_peak_v
  let pair[1] = gate_source
  let vgs_peak_v = vecmax(pair)
  if gate_source ge vgs_peak_v
    set vgs_device = $name
  end
  let gate_drain = 99
  let gate_drain = vecmax(abs($gate - $drain))
  let pair[0] = vgd_peak_v
  let pair[1] = gate_drain
  let vgd_peak_v = vecmax(pair)
  if gate_drain ge vgd_peak_v
    set vgd_device = $name
  end
end

* add the capacitors to the drain-source peak
let index = 0
foreach one $plate_one
  let index = index + 1
  set two = $plate_two[$&index]
  let across = 99
  let across = vecmax(abs($one - $two))
  let pair[0] = vds_peak_v
  let pair[1] = across
  let vds_peak_v = vecmax(pair)
  if across ge vds_peak_v
    set vds_device = "capacitor $one to $two"
  end
end
if index ne 24
  let vds_peak_v = 99
end
echo "vds_peak_v = $&vds_peak_v"
echo "vgs_peak_v = $&vgs_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
echo "peaks at: vds $vds_device, vgs $vgs_device, vgd $vgd_device"
.endc
