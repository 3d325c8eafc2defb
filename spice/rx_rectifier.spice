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
xrgp gate_p ibias grx rppd w=0.5u l=40u b=0
xrgn gate_n ibias grx rppd w=0.5u l=40u b=0

* Replica gate coupling
* The replica gates get the same coupling capacitors, to grx, and the same
* bias resistors. Tied straight to bias_ref they followed the source node
* through their gate capacitance, while the signal gates did not, and the
* threshold sagged for some 30 ns after each envelope edge.
xcrpa gate_rp grx cap_cmim w=80u l=40u
xcrpb gate_rp grx cap_cmim w=80u l=40u
xcrna gate_rn grx cap_cmim w=80u l=40u
xcrnb gate_rn grx cap_cmim w=80u l=40u
xrgrp gate_rp bias_ref grx rppd w=0.5u l=40u b=0
xrgrn gate_rn bias_ref grx rppd w=0.5u l=40u b=0

* Bias diode
* two 2u/2u units, 0.43 to 0.47 V at 12 to 23 uA, so the ibias port stays
* between 0.25 V and vdd - 0.3 V and the tail keeps 0.2 V or more
xmda ibias ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdb ibias ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Shared tail
* Six units of the bias diode, 36 to 68 uA. In weak inversion the pairs need
* well under 0.1 V of VGS at 125 C, too little for a diode bias of their own,
* so they share this tail and the source node finds its own level.
xmta source ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtb source ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtc source ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtd source ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmte source ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtf source ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Threshold step
* The replica gates sit above the signal gates by the drop of xrstep, fed from
* vdd through xrtop. That step (1.0 to 1.5 mV) follows vdd, not the PTAT bias,
* so the threshold falls as 1/T. The current also adds to the bias diode and
* halves the PTAT spread of the load drop.
xrtop vdd bias_ref grx rppd w=0.5u l=15u b=7
xrstep bias_ref ibias grx rppd w=4u l=1.75u b=0

* Signal pair
* 192u/1.33u (256 um^2, twelve 16u fingers), in weak inversion at about
* 10 uA, with sigma(VT) of 0.24 mV
xm1 rect gate_p source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm2 rect gate_n source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Replica pair
xm3 ref gate_rp source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm4 ref gate_rn source grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Loads and filter
* About 12 kohm (47 squares, 1 um wide against mismatch), 0.21 to 0.37 V of
* drop. With the node capacitance (drains, comparator input, wire) this is
* the envelope filter, 3 to 4 ns.
xrls vdd rect grx rppd w=1u l=15u b=2
xrlr vdd ref grx rppd w=1u l=15u b=2

* Bias node decoupling
xcbs ibias grx cap_cmim w=20u l=20u
xcbr bias_ref grx cap_cmim w=20u l=20u

.ends rx_rectifier
