* RX rectifier

.subckt rx_rectifier inp inn rect ref vdd grx ibias

* Input coupling
* 80u x 80u of MIM, about 9.6 pF, over ten times the 0.7 pF gate load. The
* gates see 95% of the coil voltage, and the Cc mismatch hardly reaches them.
* Each is drawn as two 80u x 40u units because one MIM may not exceed
* 5625 um^2 (MIM.g).
xccpa inp gate_p cap_cmim w=80u l=40u
xccpb inp gate_p cap_cmim w=80u l=40u
xccna inn gate_n cap_cmim w=80u l=40u
xccnb inn gate_n cap_cmim w=80u l=40u

* Gate bias resistors
* about 20 kohm, far above the 110 ohm gate reactance at 2 GHz
xrgp gate_p bias_mid grx rppd w=0.5u l=40u b=0
xrgn gate_n bias_mid grx rppd w=0.5u l=40u b=0

* Replica gate coupling
* The replica gates get the same coupling capacitors, to grx, and the same
* bias resistors. Tied straight to their bias they followed the source node
* through their gate capacitance, while the signal gates did not, and the
* threshold sagged for some 30 ns after each envelope edge.
xcrpa gate_rp grx cap_cmim w=80u l=40u
xcrpb gate_rp grx cap_cmim w=80u l=40u
xcrna gate_rn grx cap_cmim w=80u l=40u
xcrnb gate_rn grx cap_cmim w=80u l=40u
xrgrp gate_rp ibias grx rppd w=0.5u l=40u b=0
xrgrn gate_rn bias_low grx rppd w=0.5u l=40u b=0

* Bias diode
* six 4u/4u units, 0.42 to 0.45 V at 40 to 70 uA, so the ibias port stays
* between 0.25 V and vdd - 0.3 V and the tail keeps 0.18 V or more
xmda ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdb ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdc ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdd ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmde ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdf ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Shared tail
* Six units of the bias diode, 37 to 69 uA. In weak inversion the pairs need
* well under 0.1 V of VGS at 125 C, too little for a diode bias of their own,
* so they share this tail and the source node finds its own level. The units
* are 4 um long because at 2 um the tail, with 0.19 V across it against the
* diode's 0.44 V, carried 9% less than the diode at ss_cold, and that widened
* the spread of the load drop.
xmta source ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb source ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtc source ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtd source ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmte source ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtf source ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Threshold split
* The replica gates sit dV above and below the signal gates' bias, so the
* replica current rises as cosh(dV/nUT), the law of the signal pair's
* I0(v/nUT), and the two currents are equal for a carrier of about
* 2 sqrt(2) dV peak at the input at every temperature. dV is a fixed share
* of the bias diode's voltage, which stays within 0.42 to 0.45 V at every
* corner, where a share of vdd would move the threshold by 22%. At 8.3 to
* 8.7 mV it leaves about equal worst margins at 40 mV and 10 mV over the
* mismatch samples at ss_cold. The two split resistors must match, because
* half their difference acts as a common step that falls as 1/T.
xrdh ibias bias_mid grx rppd w=2u l=17.8u b=0
xrdl bias_mid bias_low grx rppd w=2u l=17.8u b=0
xrdb bias_low grx grx rppd w=0.5u l=37u b=5

* Tail current share from vdd
* Most of the diode current comes from vdd through this resistor, because the
* PTAT bias alone would spread the load drop 2.5 times over the corners. The
* current also makes up the 4 uA that the split divider draws.
xrtop vdd ibias grx rppd w=0.5u l=6.5u b=3

* Signal pair
* 192u/1.33u (256 um^2, twelve 16u fingers), in weak inversion at about
* 10 uA, with sigma(VT) of 0.24 mV
xm1 rect gate_p source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm2 rect gate_n source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Replica pair
xm3 ref gate_rp source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm4 ref gate_rn source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Loads and filter
* About 10.7 kohm (41 squares, 1 um wide against mismatch), 0.21 to 0.35 V
* of drop. With the node capacitance (drains, comparator input, wire) this is
* the envelope filter, 3 to 4 ns.
xrls vdd rect grx rppd w=1u l=13u b=2
xrlr vdd ref grx rppd w=1u l=13u b=2

* Bias node decoupling
xcbs ibias grx cap_cmim w=20u l=20u
xcbm bias_mid grx cap_cmim w=20u l=20u
xcbl bias_low grx cap_cmim w=20u l=20u

.ends rx_rectifier
