Carrier bench
.include ../spice/tx_top.spice
.include ../spice/coupler.spice
.include ../spice/rx_top.spice
.include ../spice/link.spice

* Integrate with the trapezoidal rule at reltol=1e-3, keeping the 10 ps step
* from tran so that peaks are sampled finely. At tt this took 177 s against
* 446 s at gear and reltol=1e-4, with every figure within 1%.
.option method=trap reltol=1e-3

* choose the link's time step and tolerances with link_steps=1
.param link_steps = 0
.csparam link_steps = {link_steps}

* print the neighbouring TX coils' coupling, which a record run may override
.csparam coil_kp = {coil_kp}

* supplies through their bond wires
vtx_src vtx_s 0 {vtx}
rtx vtx_s vtx 0.5
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 0.5

* drive and load from supplies of their own
vbench bench 0 {vtx}
vload load 0 {vdd}

* a 150 ns burst from the operating point, and a 60 ns one after 400 ns off
vpwm pwm_in 0 pwl(0 0 10n 0 10.1n {vtx} 160n {vtx} 160.1n 0 560n 0 560.1n {vtx} 620n {vtx} 620.1n 0)
xbuffer pwm pwm_in bench 0 sg13g2_buf_1

xlink pwm vtx 0 vdd 0 out link

* output load
xinverter out_b out load 0 sg13g2_inv_1
cload out 0 50f

.control
save v(pwm) v(vtx) v(xlink.rp) v(xlink.rn)
+ v(xlink.t1p) v(xlink.t1n) v(xlink.t1c) v(xlink.t2p) v(xlink.t2n) v(xlink.t2c)
+ v(xlink.t3p) v(xlink.t3n) v(xlink.xtx.vtxi)
+ v(xlink.xtx.g1p) v(xlink.xtx.g1n) v(xlink.xtx.g2p) v(xlink.xtx.g2n)
+ v(xlink.xtx.g3p) v(xlink.xtx.g3n)
+ v(xlink.xtx.hold1) v(xlink.xtx.hold2) v(xlink.xtx.hold3)
+ v(xlink.xtx.rb1) v(xlink.xtx.rb2) v(xlink.xtx.rb3)
+ v(xlink.xtx.clamp1) v(xlink.xtx.clamp2) v(xlink.xtx.clamp3)
+ v(xlink.xtx.xdr1.a) v(xlink.xtx.xdr2.a) v(xlink.xtx.xdr3.a)
+ v(xlink.xtx.pwmi) v(xlink.xtx.pwmb)
+ v(xlink.xtx.fast) v(xlink.xtx.fast_b) v(xlink.xtx.comp) v(xlink.xtx.comp_b)
+ v(xlink.xtx.kick) v(xlink.xtx.kick_b)

* run at the link's settings, or with the 10 ps step
* The options are set here, just before tran, because ngspice drops options
* set in .control at a reset. time_points shows which run it was.
if link_steps gt 0
  option method=trap reltol=1e-3 trtol=15
  tran 1n 640n
else
  tran 10p 640n
end

* name the probed nodes
let rx_p = v(xlink.rp)
let rx_n = v(xlink.rn)
let stack_b = v(xlink.t1c)
let stack_a = v(xlink.t2c)
let stack_top = v(xlink.xtx.vtxi)
let d1p = v(xlink.t1p)
let d1n = v(xlink.t1n)
let d2p = v(xlink.t2p)
let d2n = v(xlink.t2n)
let d3p = v(xlink.t3p)
let d3n = v(xlink.t3n)
let g1p = v(xlink.xtx.g1p)
let g1n = v(xlink.xtx.g1n)
let g2p = v(xlink.xtx.g2p)
let g2n = v(xlink.xtx.g2n)
let g3p = v(xlink.xtx.g3p)
let g3n = v(xlink.xtx.g3n)
let h1 = v(xlink.xtx.hold1)
let h2 = v(xlink.xtx.hold2)
let h3 = v(xlink.xtx.hold3)
let r1 = v(xlink.xtx.rb1)
let r2 = v(xlink.xtx.rb2)
let r3 = v(xlink.xtx.rb3)
let clamp1 = v(xlink.xtx.clamp1)
let clamp2 = v(xlink.xtx.clamp2)
let clamp3 = v(xlink.xtx.clamp3)
let a1 = v(xlink.xtx.xdr1.a)
let a2 = v(xlink.xtx.xdr2.a)
let a3 = v(xlink.xtx.xdr3.a)
let pwmi = v(xlink.xtx.pwmi)
let pwmb = v(xlink.xtx.pwmb)
let fast = v(xlink.xtx.fast)
let fast_b = v(xlink.xtx.fast_b)
let comp = v(xlink.xtx.comp)
let comp_b = v(xlink.xtx.comp_b)
let kick = v(xlink.xtx.kick)
let kick_b = v(xlink.xtx.kick_b)

echo "coil_kp = $&coil_kp"
source $ROOT/benches/carrier_measure.ctl
.endc
.end
