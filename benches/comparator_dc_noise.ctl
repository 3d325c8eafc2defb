* Noise of rect - ref
.control

* read the noise totals and the probe resistor
* The deck that sources this file sets $half_v, $idle_out_v (the output at
* idle), $rect_noise_v (the RMS noise of rect - ref in V), and for a lone
* resistor $probe_noise_v (its RMS noise from 100 kHz to 1 MHz), its
* resistance $probe_ohm_v and temperature $probe_kelvin_v.
let threshold = -1
let threshold = $half_v
let idle_out = 1000
let idle_out = $idle_out_v
let probe_ohm = -1
let probe_ohm = $probe_ohm_v
let probe_kelvin = -1
let probe_kelvin = $probe_kelvin_v
let rect_noise = -1
let rect_noise = $rect_noise_v
let probe_noise = -1
let probe_noise = $probe_noise_v

* check the probe against 4kTR
* A resistor model that makes no noise in .noise, or a solver that breaks
* .noise (KLU), would let the figure read low. The figure therefore fails
* unless the lone resistor gives 4kTR within 2% and the output is low at
* idle.
let noise_rms_mv = -1000
if (threshold gt 0) and (probe_ohm gt 0) and (probe_kelvin gt 0) and (rect_noise gt 0) and (probe_noise gt 0)
  let expected = sqrt(4 * 1.380649e-23 * probe_kelvin * probe_ohm * 900k)
  if (abs(probe_noise / expected - 1) lt 0.02) and (idle_out lt threshold)
    let noise_rms_mv = 1000 * rect_noise
  end
end
echo "noise_rms_mv = $&noise_rms_mv"
set noise_v = "$&noise_rms_mv"
.endc
