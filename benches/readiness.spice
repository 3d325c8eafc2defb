RX readiness after power-up
.include ../spice/coupler.spice
.include ../spice/rx_bias.spice
.include ../spice/rx_top.spice
.include pacer.spice

* Integration
* The link bench's settings and pacer, which hold the step to about 52 ps
* from 2 ns before the burst to 40 ns after it, past the output's fall, and
* leave it free through the ramp and the idle time. Set ready_max_step=25p
* to check the delays at a fine step.
.option method=trap reltol=1e-3 trtol=15
.param ready_max_step = 0
.csparam ready_max_step = {ready_max_step}

* Run settings
* power_up=1 ramps vdd from 0 V in 100 ns with every node at 0 V, and
* power_up=0 starts from the operating point for the settled delays. The
* burst starts burst_us after the end of the ramp and lasts one 50% period
* at 500 kHz. carrier_mv is the peak at the RX coil ends, set below every
* corner's carrier in the carrier bench (51.3 to 64.3 mV).
.param power_up = 1
.param burst_us = 1
.param burst_len = 1u
.param carrier_mv = 50
.param level = 0.3
.param burst_on = {100n + burst_us * 1u}
.param burst_off = {burst_on + 3n + burst_len}
.param run_stop = {burst_off + 300n}
.param carrier = {rx_tune_ghz * 1e9}
* burst_us stands in braces once more so that signoff sim can sweep it
.csparam power_up = {power_up}
.csparam burst_us = {burst_us}
.csparam burst_on = {burst_on}
.csparam burst_off = {burst_off}
.csparam run_stop = {run_stop}
.csparam carrier = {carrier}
.csparam carrier_mv = {carrier_mv}

vwindow window_run 0 pwl(0 0 {burst_on - 2n} 0 {burst_on - 1.9n} 1k {burst_off + 40n} 1k {burst_off + 40.1n} 0)
bwindow window 0 v = (1 - v(select)) * v(window_run) + v(select) * 1k
xpacer window pacer omega={link_pacer_omega}

* Supply through its bond wire
* The DC value holds the operating point at vdd.
vdd_src vdd_s 0 dc {vdd} pwl(0 {power_up > 0 ? 0 : vdd} 100n {vdd})
rdd vdd_s vdd 0.5

* Carrier burst
* The envelope rises in 3 ns and falls in 1.5 ns, as the oscillator does. A
* 100 ns burst from the operating point (calibration=1), paced as the run,
* sets the level.
.param calibration = 0
venv_run env_run 0 pwl(0 0 {burst_on} 0 {burst_on + 3n} {level} {burst_off} {level} {burst_off + 1.5n} 0)
venv_cal env_cal 0 pwl(0 0 1n 0 4n {level} 100n {level})
vselect select 0 {calibration}
benvelope envelope 0 v = (1 - v(select)) * v(env_run) + v(select) * v(env_cal)
bcarrier_p drive_p 0 v = v(envelope) * sin(2 * 3.14159265 * {carrier} * time)
bcarrier_n drive_n 0 v = -v(envelope) * sin(2 * 3.14159265 * {carrier} * time)

* Small-signal drive for the level
vac_p cp drive_p dc 0 ac 0.5
vac_n cn drive_n dc 0 ac 0.5 180

* TX coils, each end through 10 ohm, all three in phase
r1p cp t1p 10
r1n cn t1n 10
r2p cp t2p 10
r2n cn t2n 10
r3p cp t3p 10
r3n cn t3n 10
xcoil t1p t1n 0 t2p t2n 0 t3p t3n 0 rp rn rc coupler

xrx rp rn rc vdd 0 out rx_top

* Output load, on the same supply
xinverter out_b out vdd 0 sg13g2_inv_1
cload out 0 50f

.control
* Set the drive from the transfer at the carrier
op
let half = 0.5 * v(vdd)
set half_v = "$&half"
ac lin 1 $&carrier $&carrier
let transfer = mag(v(rp) - v(rn))
let drive = carrier_mv * 1m / (2 * transfer)
set drive_first = "$&drive"
set ramp_v = "$&power_up"
set cap_v = "$&ready_max_step"
alterparam level = $&drive
alterparam calibration = 1
alterparam power_up = 0
reset

* Correct the level by its amplitude in a short run
* The rectifier's load at full carrier and the trapezoidal rule's shift of
* the tanks at the paced step left the carrier about 5% low on the transfer
* alone.
save v(rp) v(rn)
if $cap_v gt 0
  tran 1n 100n 0 $cap_v
else
  tran 1n 100n
end
let input = v(rp) - v(rn)
let to = 70n + 20 / carrier
let rms = -1
meas tran rms rms input from=70n to=$&to
let drive = $drive_first * carrier_mv * 1m / (sqrt(2) * rms)
alterparam level = $&drive
alterparam calibration = 0
alterparam power_up = $ramp_v
reset

* Run the power-up or the settled case
save v(vdd) v(rp) v(rn) v(out) xrx.xcore.rect xrx.xcore.ref
let stop = run_stop
if $cap_v gt 0
  if power_up gt 0
    tran 1n $&stop 0 $cap_v uic
  else
    tran 1n $&stop 0 $cap_v
  end
else
  if power_up gt 0
    tran 1n $&stop uic
  else
    tran 1n $&stop
  end
end

* Read the carrier over 30 periods in the middle of the burst
let input = v(rp) - v(rn)
let from = burst_on + 100n
let to = from + 30 / carrier
let carrier_rms = -1
meas tran carrier_rms rms input from=$&from to=$&to
let carrier_peak_mv = 1000 * sqrt(2) * carrier_rms
echo "carrier_peak_mv = $&carrier_peak_mv"

* Read the delays and count the edges
let rise_half = burst_on + 1.5n
let fall_half = burst_off + 0.75n
set on_v = "$&burst_on"
set rise_v = "$&rise_half"
set fall_v = "$&fall_half"
source $ROOT/benches/readiness_measure.ctl
.endc
.end
