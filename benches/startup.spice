* RX bias start-up

.include ../spice/rx_bias.spice

* Each port sinks into a diode-connected 4u/1u NMOS, as the receiver does.

* Supply ramp from 0 V
vramp sup_ramp 0 pwl(0 0 1u {vdd})
rramp sup_ramp vdd_ramp 10
xramp vdd_ramp 0 rect_ramp cmp_ramp rx_bias
vrect_ramp rect_ramp load_rect_ramp 0
vcmp_ramp cmp_ramp load_cmp_ramp 0
xlrect_ramp load_rect_ramp load_rect_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp_ramp load_cmp_ramp load_cmp_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Supply held, loop forced to zero current
* A ramp from 0 V starts the loop through the mirror gate charge alone, so
* only this run shows that the start-up device works.
vheld sup_held 0 {vdd}
rheld sup_held vdd_held 10
xheld vdd_held 0 rect_held cmp_held rx_bias
vrect_held rect_held load_rect_held 0
vcmp_held cmp_held load_cmp_held 0
xlrect_held load_rect_held load_rect_held 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp_held load_cmp_held load_cmp_held 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ic v(xheld.xloop.vn)=0 v(xheld.pgate)={vdd}

* Brown-out to 0.3 V for 1 us, back at 3.2 us
vbrown sup_brown 0 pwl(0 {vdd} 2u {vdd} 2.1u 0.3 3.1u 0.3 3.2u {vdd})
rbrown sup_brown vdd_brown 10
xbrown vdd_brown 0 rect_brown cmp_brown rx_bias
vrect_brown rect_brown load_rect_brown 0
vcmp_brown cmp_brown load_cmp_brown 0
xlrect_brown load_rect_brown load_rect_brown 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp_brown load_cmp_brown load_cmp_brown 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* Run the three cases side by side
save vrect_ramp#branch vcmp_ramp#branch vrect_held#branch vcmp_held#branch vrect_brown#branch vcmp_brown#branch
save @n.xramp.xloop.xm9.nsg13_lv_nmos[ids] @n.xheld.xloop.xm9.nsg13_lv_nmos[ids] @n.xbrown.xloop.xm9.nsg13_lv_nmos[ids]
tran 10n 25u

* Settling time of a run is measured from the supply reaching its final value
* (ramp at 1 us, brown-out end at 3.2 us) or from release (held, at 0 us) to
* the first sample after which both port currents stay within 5% of their own
* values at the end of the run. A run that ends under half the largest end
* current, or under 1 uA, never started and reads the whole run length.
let tstop = time[length(time)-1]
let starts = vector(3)
let starts[0] = 1u
let starts[1] = 0
let starts[2] = 3.2u
let finals = vector(3)
let settles = vector(3)
let residuals = vector(3)
let k = 0
* Measure each run
foreach run ramp held brown
  let rect = vrect_{$run}#branch
  let comp = vcmp_{$run}#branch
  let rect_end = rect[length(rect)-1]
  let comp_end = comp[length(comp)-1]
  let outside = (abs(rect - rect_end) gt 0.05 * abs(rect_end)) + (abs(comp - comp_end) gt 0.05 * abs(comp_end))
  let last_out = vecmax((outside gt 0) * time)
  let back_in = vecmin(time + (time le last_out) * 1)
  let settles[k] = back_in - starts[k]
  if settles[k] lt 0
    let settles[k] = 0
  end
  let finals[k] = rect_end
  if comp_end lt rect_end
    let finals[k] = comp_end
  end
  let startup_current = @n.x{$run}.xloop.xm9.nsg13_lv_nmos[ids]
  let residuals[k] = abs(startup_current[length(startup_current)-1])
  let k = k + 1
end

* Mark runs that never started
let k = 0
while k lt 3
  if finals[k] lt 0.5 * vecmax(finals) or finals[k] lt 1u
    let settles[k] = tstop
  end
  let k = k + 1
end

* Report the worst run
let settle = vecmax(settles) / 1u
let settle_ramp = settles[0] / 1u
let settle_held = settles[1] / 1u
let settle_brown = settles[2] / 1u
let residual = vecmax(residuals) / 1n
let bias_end = vecmin(finals) / 1u
echo "settle_us = $&settle"
echo "settle_ramp_us = $&settle_ramp"
echo "settle_held_us = $&settle_held"
echo "settle_brown_us = $&settle_brown"
echo "startup_residual_na = $&residual"
echo "bias_ua = $&bias_end"
.endc
.end
