Comparator threshold sweep
.include ../spice/coupler.spice
.include ../spice/rx_rectifier.spice
.include ../spice/rx_comparator.spice

* The rectifier and comparator are taken from their schematics although the
* other benches simulate the drawn core. The core is extracted with
* capacitance only, so its DC behaviour is the schematic's.

* Supply through its bond wire
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* Rectifier inputs grounded through the RX coil, TX coils tied to ground
xcoil 0 0 0 0 0 0 0 0 0 rp rn rc coupler
rwtap rc tap 0.5

* Receiver path with a shift between rect and the comparator
* The shift is the only source in the path, so the rectifier sets the
* common mode and the source impedance that the comparator sees.
xrectifier rp rn tap rect ref vdd 0 ibias_rect decision decision_b rx_rectifier
vshift rect_in rect dc 0
xcomparator rect_in ref out vdd 0 ibias_cmp decision decision_b rx_comparator
xbias vdd 0 ibias_rect ibias_cmp rx_bias

* Output load
vload load 0 {vdd}
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
* Read the idle point and the rectifier load drop
op
let half = 0.5 * v(vdd)
set half_v = "$&half"
let rect_load_drop_mv = 1000 * (v(vdd) - v(rect))
echo "rect_load_drop_mv = $&rect_load_drop_mv"

* Sweep delta = ref - rect_in up, then down
* Each point starts from the last one, which carries the latch state along.
* Both ends lie 30 mV from the idle point, beyond any trip point.
save v(ref) v(rect_in) v(out)
dc vshift 30m -30m -5u
let first_delta = v(ref) - v(rect_in)
let first_out = v(out)
set first_plot = $curplot
dc vshift -30m 30m 5u
let second_delta = v(ref) - v(rect_in)
let second_out = v(out)
let first_delta = {$first_plot}.first_delta
let first_out = {$first_plot}.first_out

source $ROOT/benches/comparator_dc_measure.ctl
.endc
.end
