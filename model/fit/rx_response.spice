Model fit: RX rectifier and comparator response
.include ../../spice/coupler.spice
.include ../../spice/rx_top.spice

* fit_ghz, fit_drive_v, fit_grow and fit_ring come from the TX fit at the
* same corner
.param fit_ghz = 2
.param fit_drive_v = 0.5
.param fit_grow = 0.3n
.param fit_ring = 0.5n
.option method=trap reltol=1e-3

* prewarp the carrier for the fixed 25 ps step
* Trapezoidal steps of h move a tank's response from w to 2/h * tan(w h / 2),
* which left the carrier at the rectifier 1.1% low at a fixed 20 ps step.
* Driving at 2/h * atan(w h / 2) puts the coils and tank back at the fitted
* carrier. At 25 ps the rectifier output then kept within 0.15 mV of a 10 ps
* step over the burst and within 0.4 mV on the levels, at tt.
* The bench sets fit_step and checks that the record keeps that step, so it
* must equal the step of the tran line below.
.param fit_step = 25p
.param drive_hz = {atan(3.14159265358979 * fit_ghz * 1e9 * fit_step) / (3.14159265358979 * fit_step)}

* RX supply through its bond wire
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5
vload load 0 {vdd}

* carrier level, a share of fit_drive_v
* From rest, one 1 us burst at the link's level, as long as the 50% period
* that the model is compared on, which grows and rings down as the fitted TX
* does, for the rectifier's time constants and the comparator's delays, then
* 140 ns off for the slow tail. Then six rising levels of 32 ns each for the
* rectifier's gain, which come last because strong levels leave a slow tail
* on the rectifier output.
bburst burst 0 v = time < 7n ? 0 : (time < 1007n ? 1 / (1 + 19 * exp(-(time - 7n) / fit_grow))
+ : exp(-(time - 1007n) / fit_ring))
vstairs stairs 0 pwl(0 0 1147n 0 1148n 0.3 1179n 0.3 1180n 0.6 1211n 0.6 1212n 1.0 1243n 1.0
+ 1244n 1.3 1275n 1.3 1276n 1.7 1307n 1.7 1308n 2.2 1339n 2.2)
blevel level 0 v = v(burst) + v(stairs)

* drive the three TX coils in phase, as the stack does
bd1p s1p 0 v = fit_drive_v * v(level) * sin(2 * pi * drive_hz * time) / 2
bd1n s1n 0 v = -fit_drive_v * v(level) * sin(2 * pi * drive_hz * time) / 2
r1p s1p t1p 5
r1n s1n t1n 5
bd2p s2p 0 v = fit_drive_v * v(level) * sin(2 * pi * drive_hz * time) / 2
bd2n s2n 0 v = -fit_drive_v * v(level) * sin(2 * pi * drive_hz * time) / 2
r2p s2p t2p 5
r2n s2n t2n 5
bd3p s3p 0 v = fit_drive_v * v(level) * sin(2 * pi * drive_hz * time) / 2
bd3n s3n 0 v = -fit_drive_v * v(level) * sin(2 * pi * drive_hz * time) / 2
r3p s3p t3p 5
r3n s3n t3n 5
xcoil t1p t1n 0 t2p t2n 0 t3p t3n 0 rp rn rc coupler
xrx rp rn rc vdd 0 out rx_top

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
save v(level) v(rp) v(rn) v(xrx.xcore.rect) v(xrx.xcore.ref) v(out)
tran 25p 1339n
let rx = v(rp) - v(rn)
let delta = v(xrx.xcore.ref) - v(xrx.xcore.rect)
set wr_singlescale
set wr_vecnames
wrdata rx_response.txt v(level) rx delta v(out)
.endc
.end
