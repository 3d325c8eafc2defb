* RX bias loop gain
.include ../spice/coupler.spice
.include ../spice/rx_bias.spice

* Each copy of the loop biases a whole receiver core, whose inputs are
* grounded through the RX coil of a coupler with its TX coils tied to ground.
* The cores run from a supply of their own, so that supply_ua is the bias
* loop's current alone.

* Closed loop, sets the operating point
vsup_closed sup_closed 0 {vdd}
rsup_closed sup_closed vdd_closed 10
xclosed vdd_closed 0 rect_closed cmp_closed gate_closed gate_closed rx_bias_loop
vcore_closed core_closed 0 {vdd}
xcoil_closed 0 0 0 0 0 0 0 0 0 rp_closed rn_closed tap_closed coupler
xcore_closed rp_closed rn_closed tap_closed out_closed core_closed 0 rect_closed cmp_closed rx_core

* Loop broken at the mirror gate, driven side
vsup_open sup_open 0 {vdd}
rsup_open sup_open vdd_open 10
vdrive gate_drive 0 dc 0.7 ac 1
xopen vdd_open 0 rect_open cmp_open gate_drive gate_sense rx_bias_loop
vcore_open core_open 0 {vdd}
xcoil_open 0 0 0 0 0 0 0 0 0 rp_open rn_open tap_open coupler
xcore_open rp_open rn_open tap_open out_open core_open 0 rect_open cmp_open rx_core

* Replica of the gates that gate_sense no longer drives. Its own diode side
* is held at the closed-loop gate voltage, so its drains sit where they do
* in the closed loop and the Miller load on gate_sense is the real one.
vsup_replica sup_replica 0 {vdd}
rsup_replica sup_replica vdd_replica 10
vreplica gate_replica 0 dc 0.7
xreplica vdd_replica 0 rect_replica cmp_replica gate_sense gate_replica rx_bias_loop
vcore_replica core_replica 0 {vdd}
xcoil_replica 0 0 0 0 0 0 0 0 0 rp_replica rn_replica tap_replica coupler
xcore_replica rp_replica rn_replica tap_replica out_replica core_replica 0 rect_replica cmp_replica rx_core

.control
* Find the closed-loop gate voltage and bias both broken sides with it
op
let gate_dc = v(gate_closed)
let supply_ua = -i(vsup_closed) / 1u
set gate_v = $&gate_dc
set supply_ua = $&supply_ua
alter vdrive dc = $gate_v
alter vreplica dc = $gate_v
op
let sense_offset = (v(gate_sense) - $gate_v) / 1m
set sense_offset_mv = $&sense_offset

* Sweep the broken loop
save gate_sense gate_drive
ac dec 20 10 10g
let loop = v(gate_sense) / v(gate_drive)
source $ROOT/benches/bias_loop_measure.ctl
echo "gate_v = $gate_v"
echo "sense_offset_mv = $sense_offset_mv"
echo "supply_ua = $supply_ua"
.endc
.end
