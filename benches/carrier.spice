Carrier bench
.include ../spice/tx_top.spice
.include ../spice/coupler.spice
.include ../spice/rx_top.spice
.include ../spice/link.spice

* Integrate with the trapezoidal rule at reltol=1e-3, keeping the 10 ps step
* from tran so that peaks are sampled finely. At tt this took 177 s against
* 446 s at gear and reltol=1e-4, with every figure within 1%.
.option method=trap reltol=1e-3

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* drive and load from supplies of their own
vbench bench 0 {vtx}
vload load 0 {vdd}

* one 300 ns burst
vpwm pwm_in 0 pwl(0 0 10n 0 10.1n {vtx} 310n {vtx} 310.1n 0)
xbuffer pwm pwm_in bench 0 sg13g2_buf_1

xlink pwm vtx 0 vdd 0 out link

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
save v(pwm) v(vtx) v(xlink.rp) v(xlink.rn)
+ v(xlink.t1p) v(xlink.t1n) v(xlink.t1c) v(xlink.t2p) v(xlink.t2n) v(xlink.t2c)
+ v(xlink.t3p) v(xlink.t3n) v(xlink.xtx.vtxi)
+ v(xlink.xtx.xst1.gp) v(xlink.xtx.xst1.gn) v(xlink.xtx.xst2.gp) v(xlink.xtx.xst2.gn)
+ v(xlink.xtx.xst3.gp) v(xlink.xtx.xst3.gn)
+ v(xlink.xtx.clp1) v(xlink.xtx.cln1) v(xlink.xtx.clp2) v(xlink.xtx.cln2)
+ v(xlink.xtx.clp3) v(xlink.xtx.cln3)
tran 10p 330n

* name the stack nodes
let stack_b = v(xlink.t1c)
let stack_a = v(xlink.t2c)
let stack_top = v(xlink.xtx.vtxi)
let carrier = v(xlink.rp) - v(xlink.rn)
let envelope = abs(carrier)

* find the PWM edges
let pwm_threshold = vecmax(v(vtx)) / 2
let pwm_on = -1
let pwm_off = -1
meas tran pwm_on when v(pwm)=$&pwm_threshold rise=1
meas tran pwm_off when v(pwm)=$&pwm_threshold fall=1

* measure over the last 110 ns of the burst
let settle_from = pwm_off - 110n
let settle_to = pwm_off - 2n

* take the settled amplitude at the rectifier input
let carrier_max = 0
let carrier_min = 0
meas tran carrier_max max carrier from=$&settle_from to=$&settle_to
meas tran carrier_min min carrier from=$&settle_from to=$&settle_to
let amplitude = (carrier_max - carrier_min) / 2
let carrier_peak_mv = amplitude * 1e3

* count 100 carrier periods
let first_crossing = 0
let last_crossing = 0
meas tran first_crossing when carrier=0 rise=1 td=$&settle_from
meas tran last_crossing when carrier=0 rise=101 td=$&settle_from
let carrier_ghz = 0
if last_crossing > first_crossing
  let carrier_ghz = 100 / (last_crossing - first_crossing) / 1e9
end

* time the start to 90% and the stop to 10% of the settled amplitude
let level_start = 0.9 * amplitude
let level_stop = 0.1 * amplitude
let envelope_start = 1
let envelope_stop = 1
meas tran envelope_start when envelope=$&level_start rise=1 td=$&pwm_on
meas tran envelope_stop when envelope=$&level_stop fall=last
let start_ns = (envelope_start - pwm_on) * 1e9
let stop_ns = (envelope_stop - pwm_off) * 1e9

* split the stack voltage between the stages while keyed on
let mean_b = 0
let mean_a = 0
let mean_top = 1
meas tran mean_b avg stack_b from=$&settle_from to=$&settle_to
meas tran mean_a avg stack_a from=$&settle_from to=$&settle_to
meas tran mean_top avg stack_top from=$&settle_from to=$&settle_to
let share_1_pct = 100 * mean_b / mean_top
let share_2_pct = 100 * (mean_a - mean_b) / mean_top
let share_3_pct = 100 * (mean_top - mean_a) / mean_top

* collect each group's peak as the larger entry of a pair
* ngspice has no two-argument max, so peaks are gathered in small vectors
let pair = vector(2)

* take the drain-source peaks over the whole run, start and stop included
let group = vector(7)
let pair[0] = vecmax(abs(v(xlink.t1p)))
let pair[1] = vecmax(abs(v(xlink.t1n)))
let group[0] = vecmax(pair)
let pair[0] = vecmax(abs(v(xlink.t2p) - stack_b))
let pair[1] = vecmax(abs(v(xlink.t2n) - stack_b))
let group[1] = vecmax(pair)
let pair[0] = vecmax(abs(stack_top - v(xlink.t3p)))
let pair[1] = vecmax(abs(stack_top - v(xlink.t3n)))
let group[2] = vecmax(pair)
let pair[0] = vecmax(abs(v(xlink.xtx.xst1.gp)))
let pair[1] = vecmax(abs(v(xlink.xtx.xst1.gn)))
let group[3] = vecmax(pair)
let pair[0] = vecmax(abs(v(xlink.xtx.xst2.gp) - stack_b))
let pair[1] = vecmax(abs(v(xlink.xtx.xst2.gn) - stack_b))
let group[4] = vecmax(pair)
let pair[0] = vecmax(abs(stack_top - v(xlink.xtx.xst3.gp)))
let pair[1] = vecmax(abs(stack_top - v(xlink.xtx.xst3.gn)))
let group[5] = vecmax(pair)
let pair[0] = vecmax(abs(v(vtx)))
let pair[1] = vecmax(abs(v(vtx) - stack_b))
let group[6] = vecmax(pair)
let vds_stage_1 = group[0]
let vds_stage_2 = group[1]
let vds_stage_3 = group[2]
let vds_clamp_1 = group[3]
let vds_clamp_2 = group[4]
let vds_clamp_3 = group[5]
let vds_logic = group[6]
let vds_peak_v = vecmax(group)

* take the gate-source peaks of switches, clamps and logic
let gate = vector(10)
let gate[0] = vds_clamp_1
let gate[1] = vds_clamp_2
let gate[2] = vds_clamp_3
let gate[3] = vds_logic
let gate[4] = vecmax(abs(v(xlink.xtx.clp1)))
let gate[5] = vecmax(abs(v(xlink.xtx.cln1)))
let gate[6] = vecmax(abs(v(xlink.xtx.clp2) - stack_b))
let gate[7] = vecmax(abs(v(xlink.xtx.cln2) - stack_b))
let gate[8] = vecmax(abs(stack_top - v(xlink.xtx.clp3)))
let gate[9] = vecmax(abs(stack_top - v(xlink.xtx.cln3)))
let vgs_peak_v = vecmax(gate)

* take the gate-drain peaks of switches and clamps
* stage 3 takes its first clamp on the n side, so its clamp lines cross
let drain = vector(13)
let drain[0] = vecmax(abs(v(xlink.xtx.xst1.gp) - v(xlink.t1p)))
let drain[1] = vecmax(abs(v(xlink.xtx.xst1.gn) - v(xlink.t1n)))
let drain[2] = vecmax(abs(v(xlink.xtx.xst2.gp) - v(xlink.t2p)))
let drain[3] = vecmax(abs(v(xlink.xtx.xst2.gn) - v(xlink.t2n)))
let drain[4] = vecmax(abs(v(xlink.xtx.xst3.gp) - v(xlink.t3p)))
let drain[5] = vecmax(abs(v(xlink.xtx.xst3.gn) - v(xlink.t3n)))
let drain[6] = vecmax(abs(v(xlink.xtx.clp1) - v(xlink.xtx.xst1.gp)))
let drain[7] = vecmax(abs(v(xlink.xtx.cln1) - v(xlink.xtx.xst1.gn)))
let drain[8] = vecmax(abs(v(xlink.xtx.clp2) - v(xlink.xtx.xst2.gp)))
let drain[9] = vecmax(abs(v(xlink.xtx.cln2) - v(xlink.xtx.xst2.gn)))
let drain[10] = vecmax(abs(v(xlink.xtx.cln3) - v(xlink.xtx.xst3.gp)))
let drain[11] = vecmax(abs(v(xlink.xtx.clp3) - v(xlink.xtx.xst3.gn)))
let drain[12] = vds_logic
let vgd_peak_v = vecmax(drain)

echo "vds_stage_1_v = $&vds_stage_1"
echo "vds_stage_2_v = $&vds_stage_2"
echo "vds_stage_3_v = $&vds_stage_3"
echo "vds_clamp_1_v = $&vds_clamp_1"
echo "vds_clamp_2_v = $&vds_clamp_2"
echo "vds_clamp_3_v = $&vds_clamp_3"
echo "vds_logic_v = $&vds_logic"
echo "carrier_peak_mv = $&carrier_peak_mv"
echo "carrier_ghz = $&carrier_ghz"
echo "vds_peak_v = $&vds_peak_v"
echo "vgs_peak_v = $&vgs_peak_v"
echo "vgd_peak_v = $&vgd_peak_v"
echo "share_1_pct = $&share_1_pct"
echo "share_2_pct = $&share_2_pct"
echo "share_3_pct = $&share_3_pct"
echo "start_ns = $&start_ns"
echo "stop_ns = $&stop_ns"
.endc
.end
