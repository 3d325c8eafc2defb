Model fit: RX rectifier and comparator response
.include ../../spice/coupler.spice
.include ../../spice/rx_top.spice

* fit_ghz and fit_drive_v come from the TX fit at the same corner
.param fit_ghz = 2
.param fit_drive_v = 0.5
.option method=trap reltol=1e-3

* RX supply through its bond wire
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5
vload load 0 {vdd}

* carrier level, a share of fit_drive_v
* From rest, one 120 ns burst at the link's level for the rectifier's time
* constants and the comparator's delays. Then nine rising levels of 60 ns each
* for the rectifier's gain, which come last because strong levels leave a
* slow tail on the rectifier output.
vlevel level 0 pwl(0 0 40n 0 41n 1.0 160n 1.0 161n 0 280n 0 281n 0.15
+ 340n 0.15 341n 0.3 400n 0.3 401n 0.45 460n 0.45 461n 0.6 520n 0.6 521n 0.8
+ 580n 0.8 581n 1.0 640n 1.0 641n 1.3 700n 1.3 701n 1.7 760n 1.7 761n 2.2
+ 820n 2.2)

* drive the three TX coils in phase, as the stack does
bd1p s1p 0 v = fit_drive_v * v(level) * sin(2 * pi * fit_ghz * 1e9 * time) / 2
bd1n s1n 0 v = -fit_drive_v * v(level) * sin(2 * pi * fit_ghz * 1e9 * time) / 2
r1p s1p t1p 5
r1n s1n t1n 5
bd2p s2p 0 v = fit_drive_v * v(level) * sin(2 * pi * fit_ghz * 1e9 * time) / 2
bd2n s2n 0 v = -fit_drive_v * v(level) * sin(2 * pi * fit_ghz * 1e9 * time) / 2
r2p s2p t2p 5
r2n s2n t2n 5
bd3p s3p 0 v = fit_drive_v * v(level) * sin(2 * pi * fit_ghz * 1e9 * time) / 2
bd3n s3n 0 v = -fit_drive_v * v(level) * sin(2 * pi * fit_ghz * 1e9 * time) / 2
r3p s3p t3p 5
r3n s3n t3n 5
xcoil t1p t1n 0 t2p t2n 0 t3p t3n 0 rp rn rc coupler
xrx rp rn rc vdd 0 out rx_top

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
save v(level) v(rp) v(rn) v(xrx.xcore.rect) v(xrx.xcore.ref) v(out)
tran 10p 820n
let rx = v(rp) - v(rn)
let delta = v(xrx.xcore.ref) - v(xrx.xcore.rect)
set wr_singlescale
set wr_vecnames
wrdata rx_response.txt v(level) rx delta v(out)
.endc
.end
