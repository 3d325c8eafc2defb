Model fit: TX start and stop
.include ../../spice/tx_top.spice
.include ../../spice/coupler.spice
.include ../../spice/rx_top.spice
.include ../../spice/link.spice

* Keep the 10 ps step of the carrier bench, so that the start is not set by
* the integration step.
.option method=trap reltol=1e-3

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5
vbench bench 0 {vtx}
vload load 0 {vdd}

* one 100 ns burst from the operating point
vpwm pwm_in 0 pwl(0 0 10n 0 10.1n {vtx} 110n {vtx} 110.1n 0)
xbuffer pwm pwm_in bench 0 sg13g2_buf_1
xlink pwm vtx 0 vdd 0 out link

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
save v(pwm) v(xlink.t1p) v(xlink.t1n) v(xlink.t2p) v(xlink.t2n) v(xlink.t3p) v(xlink.t3n) v(xlink.rp) v(xlink.rn)
tran 10p 150n
let tx = (v(xlink.t1p) - v(xlink.t1n) + v(xlink.t2p) - v(xlink.t2n) + v(xlink.t3p) - v(xlink.t3n)) / 3
let rx = v(xlink.rp) - v(xlink.rn)
set wr_singlescale
set wr_vecnames
wrdata tx_envelope.txt v(pwm) tx rx
.endc
.end
