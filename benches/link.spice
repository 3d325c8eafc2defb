Link bench
.include ../spice/tx_top.spice
.include ../spice/coupler.spice
.include ../spice/rx_top.spice
.include ../spice/link.spice

.include pacer.spice

* Integrate with the trapezoidal rule at relaxed tolerance, because 3.2 us of
* carrier at gear and reltol=1e-4 took about an hour.
.option method=trap reltol=1e-3 trtol=15

* duty of each period in percent
* steady_duty above zero puts all three periods at that duty, for the record
* of steady PWM (make link-steady).
.param steady_duty = 0
.param duty_1 = {steady_duty > 0 ? steady_duty : 80}
.param duty_2 = {steady_duty > 0 ? steady_duty : 30}
.param duty_3 = {steady_duty > 0 ? steady_duty : 50}
.param fall_1 = {0.5u + duty_1 * 20n}
.param fall_2 = {2.5u + duty_2 * 20n}
.param fall_3 = {4.5u + duty_3 * 20n}
.csparam duty_1 = {duty_1}
.csparam duty_2 = {duty_2}
.csparam duty_3 = {duty_3}

* pace the step where the carrier runs
* Left to the truncation-error control alone the step grew to about a sixth of
* a carrier period, which read the carrier 4% low at ss_cold and moved the
* falling delay by 1 ns. The pacer holds the step to about 48 ps or less from
* 2 ns before each PWM rise to 40 ns after each fall, past the output's fall
* (38 ps on average at tt and 47 ps at ss_cold), and the step grows freely
* while keyed off. A window that ended 12 ns after the fall, where the
* carrier stops, left the output's fall to free steps, and writing the same
* PWM and window times as expressions of the duty moved the falling delay
* by 0.7 ns at ff_cold.
* link_max_step caps the step through the whole run for the reference runs.
.param link_max_step = 0
.csparam link_max_step = {link_max_step}
vwindow window 0 pwl(0 0 498n 0 498.1n 1k {fall_1 + 40n} 1k {fall_1 + 40.1n} 0
+ 2498n 0 2498.1n 1k {fall_2 + 40n} 1k {fall_2 + 40.1n} 0
+ 4498n 0 4498.1n 1k {fall_3 + 40n} 1k {fall_3 + 40.1n} 0)
xpacer window pacer omega={link_pacer_omega}

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* drive and load from supplies of their own, so power is the IP alone
vbench bench 0 {vtx}
vload load 0 {vdd}

* PWM at 500 kHz: one period each at 80, 30 and 50% duty
vpwm pwm_in 0 pwl(0 0 0.5u 0 0.5002u {vtx} {fall_1} {vtx} {fall_1 + 0.2n} 0
+ 2.5u 0 2.5002u {vtx} {fall_2} {vtx} {fall_2 + 0.2n} 0
+ 4.5u 0 4.5002u {vtx} {fall_3} {vtx} {fall_3 + 0.2n} 0)
xbuffer pwm pwm_in bench 0 sg13g2_buf_1

xlink pwm vtx 0 vdd 0 out link

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
set duties = ( $&duty_1 $&duty_2 $&duty_3 )
save v(pwm) v(out) v(vtx_s) v(vdd_s) i(vtx_src) i(vdd_src)
if link_max_step gt 0
  tran 1n 6.6u 0 $&link_max_step
else
  tran 1n 6.6u
end
let time_points = length(time)
echo "time_points = $&time_points"
source $ROOT/benches/link_measure.ctl
.endc
.end
