Model fit: one link period on transistors
.include ../../spice/tx_top.spice
.include ../../spice/coupler.spice
.include ../../spice/rx_top.spice
.include ../../spice/link.spice

.include ../../benches/pacer.spice

* the link bench's integration settings and step pacing, to 40 ns after the fall
.option method=trap reltol=1e-3 trtol=15
vwindow window 0 pwl(0 0 498n 0 498.1n 1k 1540n 1k 1540.1n 0)
xpacer window pacer omega={link_pacer_omega}

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5
vbench bench 0 {vtx}
vload load 0 {vdd}

* one period at 500 kHz and 50% duty
vpwm pwm_in 0 pwl(0 0 0.5u 0 0.5002u {vtx} 1.5u {vtx} 1.5002u 0)
xbuffer pwm pwm_in bench 0 sg13g2_buf_1
xlink pwm vtx 0 vdd 0 out link

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
save v(pwm) v(out) v(xlink.rp) v(xlink.rn) v(xlink.xrx.xcore.rect) v(xlink.xrx.xcore.ref)
tran 1n 2.5u
let rx = v(xlink.rp) - v(xlink.rn)
let delta = v(xlink.xrx.xcore.ref) - v(xlink.xrx.xcore.rect)
set wr_singlescale
set wr_vecnames
wrdata link_period.txt v(pwm) v(out) rx delta
.endc
.end
