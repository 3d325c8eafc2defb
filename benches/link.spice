Link bench
.include ../spice/tx_top.spice
.include ../spice/coupler.spice
.include ../spice/rx_top.spice
.include ../spice/link.spice

* Integrate with the trapezoidal rule at relaxed tolerance, because 3.2 us of
* carrier at gear and reltol=1e-4 took about an hour. On 0.1 us of carrier at
* tt this read the rectifier input within 1% of the tight run in a sixth of
* the time.
.option method=trap reltol=1e-3 trtol=15

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* drive and load from supplies of their own, so power is the IP alone
vbench bench 0 {vtx}
vload load 0 {vdd}

* PWM at 500 kHz: one period each at 80, 30 and 50% duty
vpwm pwm_in 0 pwl(0 0 0.5u 0 0.5002u {vtx} 2.1u {vtx} 2.1002u 0 2.5u 0 2.5002u {vtx} 3.1u {vtx} 3.1002u 0 4.5u 0 4.5002u {vtx} 5.5u {vtx} 5.5002u 0)
xbuffer pwm pwm_in bench 0 sg13g2_buf_1

xlink pwm vtx 0 vdd 0 out link

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
set duties = ( 80 30 50 )
save v(pwm) v(out) v(vtx_s) v(vdd_s) i(vtx_src) i(vdd_src)
tran 1n 6.6u
source $ROOT/benches/link_measure.ctl
.endc
.end
