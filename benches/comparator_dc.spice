Comparator thresholds and hysteresis
.include ../spice/coupler.spice
.include ../spice/rx_top.spice
.include ../spice/rx_rectifier.spice
.include ../spice/rx_comparator.spice

* The rectifier and comparator are taken from their schematics although the
* other benches simulate the drawn core. The core is extracted with
* capacitance only, so its DC behaviour is the schematic's.

* Integration
* Trapezoidal at reltol=1e-3, with the carrier step held to a tenth of its
* period as in rx_mismatch. At reltol=1e-4 the trips moved by less than
* 1 uV and the levels by 0.3 mV, for 2.5 times the CPU time, and gear at
* reltol=1e-4 took five times as long on the levels.
.options method=trap reltol=1e-3
.param max_step = {0.1 / (rx_tune_ghz * 1e9)}

* Supply through its bond wire
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* Carrier levels
* 10 mV from 8 to 305 ns, then 40 mV from 308 to 1010 ns. The drive for
* each level is set in .control from the AC transfer at the carrier and a
* short calibration run on env_cal alone. Both are zero until then, so the
* carrier is off for the sweeps and the noise.
.param level10 = 0
.param level40 = 0
.param calibration = 0
.param carrier = {rx_tune_ghz * 1e9}
venv env 0 pwl(0 0 5n 0 8n {level10} 305n {level10} 308n {level40} 1010n {level40})
venv_cal env_cal 0 pwl(0 0 1n 0 4n {level40} 14n {level40} 15n {level10} 26n {level10})
vselect select 0 {calibration}
benvelope envelope 0 v = (1 - v(select)) * v(env) + v(select) * v(env_cal)
bcarrier_p drive_p 0 v = v(envelope) * sin(2 * 3.14159265 * {carrier} * time)
bcarrier_n drive_n 0 v = -v(envelope) * sin(2 * 3.14159265 * {carrier} * time)

* Small-signal drive for the level calibration, and the noise input
vac_p cp drive_p dc 0 ac 0.5
vac_n cn drive_n dc 0 ac 0.5 180

* Run settings, read back in .control
vcarrier carrier_ghz 0 {rx_tune_ghz}
vstep step_ns 0 {max_step * 1e9}

* TX coils, each end through 10 ohm, all three in phase
r1p cp t1p 10
r1n cn t1n 10
r2p cp t2p 10
r2n cn t2n 10
r3p cp t3p 10
r3n cn t3n 10
xcoil t1p t1n 0 t2p t2n 0 t3p t3n 0 rp rn rc coupler

* Tank and wiring as in rx_top
rwtap rc tap 0.5
xcrx rp rn cap_cmim w={rx_crx_side} l={rx_crx_side}
cwrp rp 0 20f
cwrn rn 0 20f
cwbr ibias_rect 0 10f
cwbc ibias_cmp 0 10f

* Shift ramp
* Idle and flat until .control places its corners.
.param ramp_t1 = 1n
.param ramp_t2 = 2n
.param ramp_t3 = 3n
.param ramp_t4 = 4n
.param ramp_t5 = 5n
.param ramp_t6 = 6n
.param ramp_v1 = 0
.param ramp_v2 = 0
.param ramp_v3 = 0
.param ramp_v4 = 0

* Receiver path with a shift between rect and the comparator
* The shift is the only source in the path, so the rectifier sets the
* common mode and the source impedance that the comparator sees. A
* negative shift lowers the comparator's input as a carrier lowers rect.
xrectifier rp rn tap rect ref vdd 0 ibias_rect decision decision_b rx_rectifier
vshift rect_in rect dc 0 pwl(0 0 {ramp_t1} {ramp_v1} {ramp_t2} {ramp_v2} {ramp_t3} {ramp_v3}
+ {ramp_t4} {ramp_v4} {ramp_t5} 0 {ramp_t6} 0)
xcomparator rect_in ref out vdd 0 ibias_cmp decision decision_b rx_comparator
xbias vdd 0 ibias_rect ibias_cmp rx_bias

* Lone rppd for the noise check
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 rppd w=0.5u l=40u b=0
btemperature temperature 0 v = temper

* Output load
vload load 0 {vdd}
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
* Read the idle point and the rectifier load drop
op
let half = 0.5 * v(vdd)
let fc = v(carrier_ghz) * 1e9
let step = v(step_ns) * 1n
let idle_out = v(out)
let probe_ohm = v(probe) / 1u
let probe_kelvin = v(temperature) + 273.15
set half_v = "$&half"
set carrier_v = "$&fc"
set step_v = "$&step"
set idle_out_v = "$&idle_out"
set probe_ohm_v = "$&probe_ohm"
set probe_kelvin_v = "$&probe_kelvin"
let rect_load_drop_mv = 1000 * (v(vdd) - v(rect))
echo "rect_load_drop_mv = $&rect_load_drop_mv"

* Find the rising trip roughly on a coarse DC sweep
* The sweep only places the slow stretches of the ramp. Its trips are not
* used, because on DC steps of 0.1 mV and less the falling trip follows an
* equilibrium that the circuit leaves in transient, with the decision half
* way and the split and kick switches half open. On the receiver before its
* decision was latched that put the falling trip tens of mV late, by an
* amount that depended on the step.
save v(rect) v(rect_in) v(ref) v(out)
dc vshift 0 -150m -0.5m
let threshold = $half_v
let coarse_out = v(out)
let coarse_shift = v(rect_in) - v(rect)
let coarse_split = v(rect) - v(ref)
let rough_rise = -150m
let rough_fall = 0
let found = 0
let index = 1
while (index lt length(coarse_out)) and (found eq 0)
  if coarse_out[index] ge threshold
    let rough_rise = coarse_shift[index]
    let rough_fall = -coarse_split[index]
    let found = 1
  end
  let index = index + 1
end

* Place the ramp's corners
* From idle down past the rising trip and back to idle. The ramp runs at
* 50 mV/us, and at 2 mV/us for 2 mV on either side of each rough trip. The
* falling trip is expected where the comparator's input meets ref with the
* split as it stood just after the rising trip. A hold of 1 us or 3 us at
* the bottom moved the falling trip by 1 uV.
let fast = 50k
let slow = 2k
let margin = 2m
let corner1 = rough_rise + margin
let corner2 = rough_rise - margin
let corner3 = rough_fall - margin
let corner4 = rough_fall + margin
let time1 = abs(corner1) / fast + 1n
let time2 = time1 + abs(corner2 - corner1) / slow + 1n
let time3 = time2 + abs(corner3 - corner2) / fast + 1n
let time4 = time3 + abs(corner4 - corner3) / slow + 1n
let time5 = time4 + abs(corner4) / fast + 1n
let time6 = time5 + 200n
set bottom_v = "$&time2"
set stop_v = "$&time6"
alterparam ramp_t1 = $&time1
alterparam ramp_t2 = $&time2
alterparam ramp_t3 = $&time3
alterparam ramp_t4 = $&time4
alterparam ramp_t5 = $&time5
alterparam ramp_t6 = $&time6
alterparam ramp_v1 = $&corner1
alterparam ramp_v2 = $&corner2
alterparam ramp_v3 = $&corner3
alterparam ramp_v4 = $&corner4
reset

* Ramp the shift down and back
* A 0.5 ns step, which moves the shift by 1 uV on the slow stretches. At
* 1 ns and 2 ns the output rang through half vdd at some falling edges, and
* at 5 ns the falling trip came 0.24 mV early at tt.
save v(rect) v(rect_in) v(ref) v(out)
tran 0.5n $stop_v 0 0.5n
set ramp_plot = $curplot
let shift = v(rect_in) - v(rect)
let delta = v(ref) - v(rect_in)
let out = v(out)
let early = time le $bottom_v
let bottom = floor(length(time) * mean(early) - 0.5)
let last = length(time) - 1
let first_time = time[0,bottom]
let first_shift = shift[0,bottom]
let first_delta = delta[0,bottom]
let first_out = out[0,bottom]
let second_time = time[bottom,last]
let second_shift = shift[bottom,last]
let second_delta = delta[bottom,last]
let second_out = out[bottom,last]

* Put the shift back to zero
alterparam ramp_v1 = 0
alterparam ramp_v2 = 0
alterparam ramp_v3 = 0
alterparam ramp_v4 = 0
reset

* Estimate the noise of rect - ref at idle
* ngspice devices make no noise in transient, so this is the small-signal
* noise from .noise at the idle point, with the output low. Each analysis
* starts from the constants plot, so a failed one leaves no onoise_total
* behind. The lone rppd is integrated from 100 kHz to 1 MHz.
setplot const
noise v(rect, ref) vac_p dec 20 1k 10g
let total = -1
let total = onoise_total
set rect_noise_v = "$&total"
setplot const
noise v(probe) iprobe dec 1 100k 1meg
let total = -1
let total = onoise_total
set probe_noise_v = "$&total"

* Find the drive for each level from the transfer at the carrier
ac lin 1 $carrier_v $carrier_v
let transfer = mag(v(rp) - v(rn))
let drive40 = 0.040 / (2 * transfer)
let drive10 = 0.010 / (2 * transfer)
set drive40_first = "$&drive40"
set drive10_first = "$&drive10"
alterparam level40 = $&drive40
alterparam level10 = $&drive10
alterparam calibration = 1
reset

* Correct each level by its amplitude in a short run
* Amplitudes are sqrt(2) times the RMS over whole carrier periods, which
* does not depend on where the time points fall, as a maximum does.
save v(rp) v(rn)
tran 1n 25n 0 $step_v
let input = v(rp) - v(rn)
let to = 8n + 10 / $carrier_v
let rms40_cal = -1
meas tran rms40_cal rms input from=8n to=$&to
let to = 19n + 10 / $carrier_v
let rms10_cal = -1
meas tran rms10_cal rms input from=19n to=$&to
let drive40 = $drive40_first * 0.040 / (sqrt(2) * rms40_cal)
let drive10 = $drive10_first * 0.010 / (sqrt(2) * rms10_cal)
alterparam level40 = $&drive40
alterparam level10 = $&drive10
alterparam calibration = 0
reset

* Run the two levels
save v(rp) v(rn) v(rect) v(ref) v(out)
tran 1n 1010n 0 $step_v
set level_plot = $curplot
let diff = v(rect) - v(ref)
let input = v(rp) - v(rn)

* Read every figure
* Each file sourced here loads as a circuit of its own, which would take
* the place of this one for alterparam, reset and any analysis, so every
* simulation comes first.
setplot $ramp_plot
source $ROOT/benches/comparator_dc_measure.ctl
source $ROOT/benches/comparator_dc_noise.ctl
setplot $level_plot
source $ROOT/benches/comparator_dc_levels.ctl
source $ROOT/benches/comparator_dc_ratios.ctl
.endc
.end
