* Start-up figures
* Sourced after the transient of the startup bench. For each of the runs
* ramp, held and brown it reads rect_RUN and comp_RUN (the two bias port currents, in A),
* residual_RUN (the start-up device's current) and begin_RUN (when the supply
* settles or the loop is released). A run settles at the first sample after
* which both port currents stay within 5% of their values at the end of the
* run. A run that ends under half the largest end current, or under 1 uA,
* never started and reads the whole run length. Every figure starts at a
* failing value, because a line that cannot read its input keeps the old one.
.control

* start from failing values
let run_end = vecmax(time)
let settle_us = 1000
let residual_na = 1e6
let bias_ua = 0
let settles = vector(3) * 0 + 1000u
let finals = vector(3) * 0
let residuals = vector(3) * 0 + 1m

* measure each run
* A run whose vectors cannot be read keeps a one-point stand-in, and reads
* 1000 us.
let unread = vector(3) * 0
let k = 0
foreach run ramp held brown
  let rect = 0
  let comp = 0
  let residual = 0
  let rect = rect_{$run}
  let comp = comp_{$run}
  let residual = residual_{$run}
  if length(rect) lt 2 or length(comp) lt 2 or length(residual) lt 2
    let unread[k] = 1
  else
    let rect_end = rect[length(rect) - 1]
    let comp_end = comp[length(comp) - 1]
    let outside = (abs(rect - rect_end) gt 0.05 * abs(rect_end)) + (abs(comp - comp_end) gt 0.05 * abs(comp_end))
    let last_out = vecmax((outside gt 0) * time)
    let back_in = vecmin(time + (time le last_out) * 1)
    let settles[k] = back_in - begin_{$run}
    if settles[k] lt 0
      let settles[k] = 0
    end
    let finals[k] = rect_end
    if comp_end lt rect_end
      let finals[k] = comp_end
    end
    let residuals[k] = abs(residual[length(residual) - 1])
  end
  let k = k + 1
end

* mark runs that never started
let k = 0
while k lt 3
  if finals[k] lt 0.5 * vecmax(finals) or finals[k] lt 1u
    let settles[k] = run_end
  end
  if unread[k] gt 0
    let settles[k] = 1000u
  end
  let k = k + 1
end

* report the worst run
let settle_us = vecmax(settles) / 1u
let settle_ramp = settles[0] / 1u
let settle_held = settles[1] / 1u
let settle_brown = settles[2] / 1u
let residual_na = vecmax(residuals) / 1n
let bias_ua = vecmin(finals) / 1u
echo "settle_us = $&settle_us"
echo "settle_ramp_us = $&settle_ramp"
echo "settle_held_us = $&settle_held"
echo "settle_brown_us = $&settle_brown"
echo "startup_residual_na = $&residual_na"
echo "bias_ua = $&bias_ua"
.endc
