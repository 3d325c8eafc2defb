RX burst bench
.include ../spice/coupler.spice
.include ../spice/rx_bias.spice
.include ../spice/rx_top.spice

* Supply through its bond wire
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* Carrier bursts
* The envelope rises in 3 ns and falls in 1.5 ns, as the oscillator does.
* Three 40 ns bursts at the 40 mV level, three at the 10 mV level, then a
* 200 ns sweep from 10 to 60 mV, on which the comparator's rising trip point
* is read. The levels are set in .control from the AC transfer at the
* carrier and one short transient.
.param level40 = 0.25
.param level10 = 0.06
.param carrier = {rx_tune_ghz * 1e9}
venv env 0 pwl(0 0 100n 0 103n {level40} 140n {level40} 141.5n 0
+ 200n 0 203n {level40} 240n {level40} 241.5n 0
+ 300n 0 303n {level40} 340n {level40} 341.5n 0
+ 400n 0 403n {level10} 440n {level10} 441.5n 0
+ 500n 0 503n {level10} 540n {level10} 541.5n 0
+ 600n 0 603n {level10} 640n {level10} 641.5n 0
+ 700n 0 703n {level10} 900n {1.5 * level40} 901.5n 0 950n 0)
bcarrier_p drive_p 0 v = v(env) * sin(2 * 3.14159265 * {carrier} * time)
bcarrier_n drive_n 0 v = -v(env) * sin(2 * 3.14159265 * {carrier} * time)

* Small-signal drive for the level calibration
vac_p cp drive_p dc 0 ac 0.5
vac_n cn drive_n dc 0 ac 0.5 180
vcarrier carrier_ghz 0 {rx_tune_ghz}

* TX coils, each end through 10 ohm, all three in phase
r1p cp t1p 10
r1n cn t1n 10
r2p cp t2p 10
r2n cn t2n 10
r3p cp t3p 10
r3n cn t3n 10
xcoil t1p t1n 0 t2p t2n 0 t3p t3n 0 rp rn rc coupler

xrx rp rn rc vdd 0 out rx_top

* Output load
vload load 0 {vdd}
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
* Find the drive for each level from the transfer at the carrier
op
let fc = v(carrier_ghz) * 1e9
let half = 0.5 * v(vdd)
set half_v = "$&half"
ac lin 1 $&fc $&fc
let transfer = mag(v(rp) - v(rn))
let drive40 = 0.040 / (2 * transfer)
let drive10 = 0.010 / (2 * transfer)
set drive40_first = "$&drive40"
set drive10_first = "$&drive10"
alterparam level40 = $&drive40
alterparam level10 = $&drive10
reset

* Correct the levels by the peak of a short burst
save v(rp) v(rn)
tran 1n 125n
let input = v(rp) - v(rn)
meas tran first_peak max input from=115n to=125n
let drive40 = $drive40_first * 0.040 / first_peak
let drive10 = $drive10_first * 0.040 / first_peak
alterparam level40 = $&drive40
alterparam level10 = $&drive10
reset

* Run the bursts
save v(rp) v(rn) v(out) xrx.xcore.rect xrx.xcore.ref
tran 1n 950n

let diff = v(xrx.xcore.rect) - v(xrx.xcore.ref)
let input = v(rp) - v(rn)
meas tran peak40 max input from=110n to=140n
meas tran peak10 max input from=410n to=440n
let peak40_mv = 1000 * peak40
let peak10_mv = 1000 * peak10
echo "carrier_40mv_peak_mv = $&peak40_mv"
echo "carrier_10mv_peak_mv = $&peak10_mv"

* Count missed bursts and toggles, and read the margins and delays
source $ROOT/benches/rx_mismatch_count.ctl
let decode_errors = missed + toggles
echo "decode_errors = $&decode_errors"
.endc
.end
