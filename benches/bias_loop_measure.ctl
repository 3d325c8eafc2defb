* Bias loop figures
* Sourced after the AC sweep of the bias_loop bench. It reads the complex
* vector loop (the return over the drive at the break) and the variable
* $supply_ua, the closed loop's supply current. A loop that never started has
* no loop gain to report and reads 100 dB, as does a sweep that cannot be read.
.control

* start from failing values
let loop_gain_db = 100
let loop_gain_low_db = 100
let loop_gain_peak_hz = 0

* find the largest gain and the lowest frequency that reaches it
let loop_db = db(loop)
let peak = vecmax(loop_db)
let loop_gain_low_db = loop_db[0]
let loop_gain_peak_hz = vecmin((loop_db ge peak) * real(frequency) + (loop_db lt peak) * 1e30)
let loop_gain_db = peak

* refuse a loop that never started
if $supply_ua lt 2
  let loop_gain_db = 100
end
echo "loop_gain_db = $&loop_gain_db"
echo "loop_gain_low_db = $&loop_gain_low_db"
echo "loop_gain_peak_hz = $&loop_gain_peak_hz"
.endc
