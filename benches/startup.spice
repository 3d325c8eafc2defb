* RX bias start-up
.include ../spice/coupler.spice
.include ../spice/rx_top.spice

* Each run biases a whole receiver, its coil ends grounded through the RX
* coil of a coupler whose TX coils are tied to ground.

* Supply ramp from 0 V
vramp sup_ramp 0 pwl(0 0 1u {vdd})
rramp sup_ramp vdd_ramp 0.5
xcoil_ramp 0 0 0 0 0 0 0 0 0 rp_ramp rn_ramp rc_ramp coupler
xramp rp_ramp rn_ramp rc_ramp vdd_ramp 0 out_ramp rx_top
xinv_ramp outb_ramp out_ramp vdd_ramp 0 sg13g2_inv_1

* Supply held, loop forced to zero current
* A ramp from 0 V starts the loop through the mirror gate charge alone, so
* only this run shows that the start-up device works.
vheld sup_held 0 {vdd}
rheld sup_held vdd_held 0.5
xcoil_held 0 0 0 0 0 0 0 0 0 rp_held rn_held rc_held coupler
xheld rp_held rn_held rc_held vdd_held 0 out_held rx_top
xinv_held outb_held out_held vdd_held 0 sg13g2_inv_1
.ic v(xheld.xbias.xloop.vn)=0 v(xheld.xbias.pgate)={vdd}

* Brown-out to 0.3 V for 1 us, back at 3.2 us
vbrown sup_brown 0 pwl(0 {vdd} 2u {vdd} 2.1u 0.3 3.1u 0.3 3.2u {vdd})
rbrown sup_brown vdd_brown 0.5
xcoil_brown 0 0 0 0 0 0 0 0 0 rp_brown rn_brown rc_brown coupler
xbrown rp_brown rn_brown rc_brown vdd_brown 0 out_brown rx_top
xinv_brown outb_brown out_brown vdd_brown 0 sg13g2_inv_1

.control
* Run the three cases side by side
* Each port current is the sum of its two PMOS mirror units.
save @n.xramp.xbias.xloop.xm5a.nsg13_lv_pmos[ids] @n.xramp.xbias.xloop.xm5b.nsg13_lv_pmos[ids]
+ @n.xramp.xbias.xloop.xm6a.nsg13_lv_pmos[ids] @n.xramp.xbias.xloop.xm6b.nsg13_lv_pmos[ids]
+ @n.xheld.xbias.xloop.xm5a.nsg13_lv_pmos[ids] @n.xheld.xbias.xloop.xm5b.nsg13_lv_pmos[ids]
+ @n.xheld.xbias.xloop.xm6a.nsg13_lv_pmos[ids] @n.xheld.xbias.xloop.xm6b.nsg13_lv_pmos[ids]
+ @n.xbrown.xbias.xloop.xm5a.nsg13_lv_pmos[ids] @n.xbrown.xbias.xloop.xm5b.nsg13_lv_pmos[ids]
+ @n.xbrown.xbias.xloop.xm6a.nsg13_lv_pmos[ids] @n.xbrown.xbias.xloop.xm6b.nsg13_lv_pmos[ids]
+ @n.xramp.xbias.xloop.xm9.nsg13_lv_nmos[ids] @n.xheld.xbias.xloop.xm9.nsg13_lv_nmos[ids]
+ @n.xbrown.xbias.xloop.xm9.nsg13_lv_nmos[ids]
tran 10n 25u

* Name what the measurement reads
foreach run ramp held brown
  let rect_{$run} = abs(@n.x{$run}.xbias.xloop.xm5a.nsg13_lv_pmos[ids] + @n.x{$run}.xbias.xloop.xm5b.nsg13_lv_pmos[ids])
  let comp_{$run} = abs(@n.x{$run}.xbias.xloop.xm6a.nsg13_lv_pmos[ids] + @n.x{$run}.xbias.xloop.xm6b.nsg13_lv_pmos[ids])
  let residual_{$run} = @n.x{$run}.xbias.xloop.xm9.nsg13_lv_nmos[ids]
end
let begin_ramp = 1u
let begin_held = 0
let begin_brown = 3.2u
source $ROOT/benches/startup_measure.ctl
.endc
.end
