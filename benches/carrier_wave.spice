Carrier waveform bench
.include ../spice/tx_top.spice
.include ../spice/coupler.spice
.include ../spice/rx_top.spice
.include ../spice/link.spice

* same integration as the carrier bench, with its 10 ps step
.option method=trap reltol=1e-3

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* drive and load from supplies of their own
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
save v(pwm) v(xlink.rp) v(xlink.rn)
tran 10p 150n
echo "carrier_wave: transient done"

let carrier = v(xlink.rp) - v(xlink.rn)
let pwm = v(pwm)

* write the waveform into the run folder
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata carrier_wave.txt pwm carrier
echo "carrier_wave: wrote carrier_wave.txt"

* report the points and the settled peak
let wave_points = length(time)
let carrier_max = -1
let carrier_min = 1
meas tran carrier_max max carrier from=70n to=108n
meas tran carrier_min min carrier from=70n to=108n
let wave_peak_mv = (carrier_max - carrier_min) / 2 * 1e3
echo "wave_points = $&wave_points"
echo "wave_peak_mv = $&wave_peak_mv"
.endc
.end
