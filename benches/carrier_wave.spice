Carrier waveform bench
.include ../spice/tx_top.spice
.include ../spice/coupler.spice
.include ../spice/rx_top.spice
.include ../spice/link.spice

* integrate as the carrier bench does, with its 10 ps step
.option method=trap reltol=1e-3

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* drive and load from supplies of their own
vbench bench 0 {vtx}
vload load 0 {vdd}

* one 100 ns burst from the operating point
vpwm pwm_in 0 pwl(0 0 10n 0 10.1n {vtx} 110n {vtx} 110.1n 0)
xbuffer pwm pwm_in bench 0 sg13g2_buf_1

xlink pwm vtx 0 vdd 0 out link

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
save v(pwm) v(xlink.rp) v(xlink.rn) v(xlink.xtx.vtxi)
+ v(xlink.t1p) v(xlink.t1n) v(xlink.t1c) v(xlink.t2p) v(xlink.t2n) v(xlink.t2c)
+ v(xlink.t3p) v(xlink.t3n) v(xlink.t3c)
tran 10p 150n
echo "carrier_wave: transient done"

let carrier = v(xlink.rp) - v(xlink.rn)
let pwm = v(pwm)

* write the waveform into the run folder
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata carrier_wave.txt pwm carrier
echo "carrier_wave: wrote carrier_wave.txt"

* report the points and the settled peak
let wave_points = length(time)
let carrier_max = -1
let carrier_min = 1
meas tran carrier_max max carrier from=70n to=108n
meas tran carrier_min min carrier from=70n to=108n
let wave_peak_mv = (carrier_max - carrier_min) / 2 * 1e3
echo "wave_points = $&wave_points"
echo "wave_peak_mv = $&wave_peak_mv"

* take each stage's drain peak from its own source
let stage_supply_1 = v(xlink.t1c)
let stage_supply_2 = v(xlink.t2c) - v(xlink.t1c)
let stage_supply_3 = v(xlink.xtx.vtxi) - v(xlink.t3c)
let drain_1 = max(v(xlink.t1p), v(xlink.t1n))
let drain_2 = max(v(xlink.t2p), v(xlink.t2n)) - v(xlink.t1c)
let drain_3 = v(xlink.xtx.vtxi) - min(v(xlink.t3p), v(xlink.t3n))
let drain_peak_v = 99
let stage = 1
while stage le 3
  let supply = 1e6
  let settled = 99
  let whole = 99
  meas tran supply avg stage_supply_{$&stage} from=70n to=108n
  meas tran settled max drain_{$&stage} from=70n to=108n
  meas tran whole max drain_{$&stage} from=0 to=150n
  let ratio = settled / supply
  echo "drain_ratio_$&stage = $&ratio"
  if stage eq 1
    let drain_peak_v = whole
  end
  if whole gt drain_peak_v
    let drain_peak_v = whole
  end
  let stage = stage + 1
end
echo "drain_peak_v = $&drain_peak_v"
.endc
.end
