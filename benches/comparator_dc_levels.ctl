* Settled rect - ref at 10 mV and 40 mV
.control

* check that the output and the settings can be read
* The deck that sources this file sets $half_v and $carrier_v (Hz), and the
* vectors diff (rect - ref) and input (the carrier at the rectifier input).
* Its envelope holds 10 mV from 8 to 305 ns and 40 mV from 308 to 1010 ns.
* Every search starts from a failing value, because a failed meas keeps the
* old one.
let threshold = -1
let threshold = $half_v
let carrier = -1
let carrier = $carrier_v
let out_top = -1000
meas tran out_top max v(out)
let readable = (threshold gt 0) and (carrier gt 0) and (out_top gt -1)

* read each level over the last 20 carrier periods of its stretch
* The output must stay low over the whole 10 mV stretch, and be high from
* 100 ns into the 40 mV stretch on. Each carrier must lie within 5% of its
* level, measured as sqrt(2) times its RMS.
let level10 = 1000
let level40 = 1000
let rms10 = -1
let rms40 = -1
let peak10 = -1
let peak40 = -1
let low10 = 0
let high40 = 0
if readable
  let from = 304n - 20 / carrier
  meas tran level10 avg diff from=$&from to=304n
  meas tran rms10 rms input from=$&from to=304n
  let peak10 = sqrt(2) * rms10
  let from = 1009n - 20 / carrier
  meas tran level40 avg diff from=$&from to=1009n
  meas tran rms40 rms input from=$&from to=1009n
  let peak40 = sqrt(2) * rms40
  let out_max = threshold
  meas tran out_max max v(out) from=0 to=305n
  let out_min = 0
  meas tran out_min min v(out) from=408n to=1009n
  let low10 = out_max lt threshold
  let high40 = out_min ge threshold
end
let carrier_10mv_peak_mv = -1000
let carrier_40mv_peak_mv = -1000
if readable
  let carrier_10mv_peak_mv = 1000 * peak10
  let carrier_40mv_peak_mv = 1000 * peak40
end
let read10 = (abs(peak10 / 0.010 - 1) lt 0.05) and (abs(level10) lt 1)
let read40 = (abs(peak40 / 0.040 - 1) lt 0.05) and (abs(level40) lt 1)

* Levels and span in mV
* A level read in the wrong output state or at the wrong carrier fails: the
* 10 mV level as -1000 and the 40 mV level as 1000, the sides that shrink
* the span. The span then fails as -1000.
let level10_mv = -1000
let level40_mv = 1000
let span_mv = -1000
if readable and low10 and read10
  let level10_mv = 1000 * level10
end
if readable and high40 and read40
  let level40_mv = 1000 * level40
end
if readable and low10 and read10 and high40 and read40
  let span_mv = level10_mv - level40_mv
end
echo "carrier_10mv_peak_mv = $&carrier_10mv_peak_mv"
echo "carrier_40mv_peak_mv = $&carrier_40mv_peak_mv"
echo "level10_mv = $&level10_mv"
echo "level40_mv = $&level40_mv"
echo "span_mv = $&span_mv"
set span_v = "$&span_mv"
.endc
