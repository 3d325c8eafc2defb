RX chatter with noise
.include ../spice/coupler.spice
.include ../spice/rx_bias.spice
.include ../spice/rx_rectifier.spice
.include ../spice/rx_comparator.spice
.include ../spice/rx_top.spice

* The receiver is built here from its schematic blocks, as rx_top builds it,
* so that noise currents can reach rect and ref. ngspice devices are silent
* in transient, so the noise is two seeded trrandom currents sized to the
* rms of rect - ref that .noise gives at idle in this deck. It is an
* estimate from .noise, not a transient noise simulation.
.options method=trap reltol=1e-3
.param max_step = {0.1 / (rx_tune_ghz * 1e9)}
.param draws = 10
* The noise steps every 0.9731 ns, off the envelope's grid. At 1 ns ngspice
* stopped on a timestep too small at 18.023 us, where a repeated envelope
* corner falls on the noise's grid, under the trapezoidal rule and gear
* alike.
.param noise_step = 0.9731n
.param noise_amp = 1u

* Supply through its bond wire
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* Carrier envelope
* 40 mV from 20 ns, then once a draw: held 200 ns, down to 10 mV over 1 us,
* held 200 ns and back up to 40 mV over 1 us. The output must rise once at
* the start, and fall once on the way down and rise once on the way up in
* every draw. Each draw sees its own stretch of the seeded noise.
.param level40 = 0.25
.param level10 = 0.06
.param calibration = 1
.param carrier = {rx_tune_ghz * 1e9}
venv env 0 pwl(0 0 20n 0 23n {level40} 223n {level40} 1223n {level10}
+ 1423n {level10} 2423n {level40}) r=23n
venv_cal env_cal 0 pwl(0 0 1n 0 4n {level40} 14n {level40} 15n {level10} 26n {level10})
vselect select 0 {calibration}
benvelope envelope 0 v = (1 - v(select)) * v(env) + v(select) * v(env_cal)
bcarrier_p drive_p 0 v = v(envelope) * sin(2 * 3.14159265 * {carrier} * time)
bcarrier_n drive_n 0 v = -v(envelope) * sin(2 * 3.14159265 * {carrier} * time)
vac_p cp drive_p dc 0 ac 0.5
vac_n cn drive_n dc 0 ac 0.5 180
vcarrier carrier_ghz 0 {rx_tune_ghz}
vstep step_ns 0 {max_step * 1e9}
vdraws draw_count 0 {draws}
vperiod period_ns 0 2400

* TX coils, each end through 10 ohm, all three in phase
r1p cp t1p 10
r1n cn t1n 10
r2p cp t2p 10
r2n cn t2n 10
r3p cp t3p 10
r3n cn t3n 10
xcoil t1p t1n 0 t2p t2n 0 t3p t3n 0 rp rn rc coupler

* Receiver as in rx_top
rwtap rc tap 0.5
xcrx rp rn cap_cmim w={rx_crx_side} l={rx_crx_side}
xrectifier rp rn tap rect ref vdd 0 ibias_rect decision decision_b rx_rectifier
xcomparator rect ref out vdd 0 ibias_cmp decision decision_b rx_comparator
xbias vdd 0 ibias_rect ibias_cmp rx_bias
cwrp rp 0 20f
cwrn rn 0 20f
cwbr ibias_rect 0 10f
cwbc ibias_cmp 0 10f

* Noise currents into rect and ref
inoise_rect rect 0 dc 0 trrandom(2 {noise_step} 0 {noise_amp} 0)
inoise_ref ref 0 dc 0 trrandom(2 {noise_step} 0 {noise_amp} 0)

* Output load
vload load 0 {vdd}
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
* Read the rms noise of rect - ref at idle, 1 kHz to 10 GHz
op
let fc = v(carrier_ghz) * 1e9
let half = 0.5 * v(vdd)
let step = v(step_ns) * 1n
set half_v = "$&half"
set step_v = "$&step"
set carrier_v = "$&fc"
let draws = v(draw_count)
set draws_v = "$&draws"
let period = v(period_ns) * 1n
set period_v = "$&period"
noise v(rect, ref) vac_p dec 20 1k 10g
setplot noise2
let noise_rms_mv = 1000 * onoise_total
set noise_v = "$&onoise_total"
echo "noise_rms_mv = $&noise_rms_mv"

* Find the drive for each level from the transfer at the carrier
ac lin 1 $carrier_v $carrier_v
let transfer = mag(v(rp) - v(rn))
let drive40 = 0.040 / (2 * transfer)
let drive10 = 0.010 / (2 * transfer)
set drive40_first = "$&drive40"
set drive10_first = "$&drive10"
alterparam level40 = $&drive40
alterparam level10 = $&drive10
reset

* Correct each level by its amplitude in a short run
save v(rp) v(rn)
tran 1n 25n 0 $step_v
let input = v(rp) - v(rn)
let to = 8n + 10 / $carrier_v
meas tran rms40_cal rms input from=8n to=$&to
let to = 19n + 10 / $carrier_v
meas tran rms10_cal rms input from=19n to=$&to
let drive40 = $drive40_first * 0.040 / (sqrt(2) * rms40_cal)
let drive10 = $drive10_first * 0.010 / (sqrt(2) * rms10_cal)
set drive40_v = "$&drive40"
set drive10_v = "$&drive10"
alterparam calibration = 0

* Size the noise currents on the idle receiver
* A 1 us run with the carrier held off gives the rms of rect - ref for the
* trial amplitude, and the amplitude is scaled to the .noise figure.
alterparam level40 = 0
alterparam level10 = 0
reset
save v(rect) v(ref)
tran 1n 1.2u 0 $step_v
let diff = v(rect) - v(ref)
meas tran diff_mean avg diff from=0.2u to=1.2u
let wander = diff - diff_mean
meas tran trial_rms rms wander from=0.2u to=1.2u
let amplitude = 1u * $noise_v / trial_rms
let injected_rms_mv = 1000 * trial_rms
echo "trial_noise_rms_mv = $&injected_rms_mv"
alterparam noise_amp = $&amplitude
alterparam level40 = $drive40_v
alterparam level10 = $drive10_v
reset

* Run every draw in one transient and count the output's edges
let stop = 123n + $draws_v * $period_v + 30n
set stop_v = "$&stop"
save v(out)
tran 1n $stop_v 0 $step_v
source $ROOT/benches/chatter_count.ctl
.endc
.end
