* RX bias loop gain

.include ../spice/rx_bias.spice

* Closed loop, sets the operating point
vsup_closed sup_closed 0 {vdd}
rsup_closed sup_closed vdd_closed 10
xclosed vdd_closed 0 rect_closed cmp_closed gate_closed gate_closed rx_bias_loop
xlrect_closed rect_closed rect_closed 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp_closed cmp_closed cmp_closed 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Loop broken at the mirror gate, driven side
vsup_open sup_open 0 {vdd}
rsup_open sup_open vdd_open 10
vdrive gate_drive 0 dc 0.7 ac 1
xopen vdd_open 0 rect_open cmp_open gate_drive gate_sense rx_bias_loop
xlrect_open rect_open rect_open 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp_open cmp_open cmp_open 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Replica of the gates that gate_sense no longer drives. Its own diode side
* is held at the closed-loop gate voltage, so its drains sit where they do
* in the closed loop and the Miller load on gate_sense is the real one.
vsup_replica sup_replica 0 {vdd}
rsup_replica sup_replica vdd_replica 10
vreplica gate_replica 0 dc 0.7
xreplica vdd_replica 0 rect_replica cmp_replica gate_sense gate_replica rx_bias_loop
xlrect_replica rect_replica rect_replica 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcmp_replica cmp_replica cmp_replica 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
let loop_db = db(loop)
let peak = vecmax(loop_db)
let low = loop_db[0]
let peak_hz = vecmax((loop_db ge peak) * real(frequency))

* A loop that never started has no loop gain to report
if $supply_ua lt 2
  let peak = 100
end
echo "loop_gain_db = $&peak"
echo "loop_gain_low_db = $&low"
echo "loop_gain_peak_hz = $&peak_hz"
echo "gate_v = $gate_v"
echo "sense_offset_mv = $sense_offset_mv"
echo "supply_ua = $supply_ua"
.endc
.end
