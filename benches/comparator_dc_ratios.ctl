* Hysteresis against noise and span
.control

* read the three figures
* The control files before this one set $hysteresis_v, $noise_v and
* $span_v, in mV. Each must be positive, so a failed one, unset or
* garbled, makes both ratios -1000, which fails a lower limit and, by its
* sign, a lone upper one.
let hysteresis = -1
let hysteresis = $hysteresis_v
let noise = -1
let noise = $noise_v
let span = -1
let span = $span_v
let hysteresis_noise_ratio = -1000
let hysteresis_span_share = -1000
if (hysteresis gt 0) and (noise gt 0) and (span gt 0)
  let hysteresis_noise_ratio = hysteresis / noise
  let hysteresis_span_share = hysteresis / span
end
echo "hysteresis_noise_ratio = $&hysteresis_noise_ratio"
echo "hysteresis_span_share = $&hysteresis_span_share"
.endc
