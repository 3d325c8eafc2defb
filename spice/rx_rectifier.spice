* RX rectifier

.subckt rx_rectifier inp inn tap rect ref vdd grx ibias decision decision_b

* Input coupling
* 80u x 80u of MIM, about 9.6 pF, over ten times the 0.7 pF gate load. Each
* is drawn as two 80u x 40u units because one MIM may not exceed 5625 um^2
* (MIM.g).
xccpa inp gate_p cap_cmim w=80u l=40u
xccpb inp gate_p cap_cmim w=80u l=40u
xccna inn gate_n cap_cmim w=80u l=40u
xccnb inn gate_n cap_cmim w=80u l=40u

* Gate bias resistors
* about 20 kohm, far above the 110 ohm gate reactance at 2 GHz
xrgp gate_p bias_mid grx rppd w=0.5u l=40u b=0
xrgn gate_n bias_mid grx rppd w=0.5u l=40u b=0

* Replica gate coupling
* The replica gates get the signal gates' coupling and bias networks. Their
* capacitors go to the centre tap, because the signal gates follow the
* common source through the coil and their coupling capacitors, and a
* replica gate held to grx would not.
xcrpa gate_rp tap cap_cmim w=80u l=40u
xcrpb gate_rp tap cap_cmim w=80u l=40u
xcrna gate_rn tap cap_cmim w=80u l=40u
xcrnb gate_rn tap cap_cmim w=80u l=40u
xrgrp gate_rp split_p grx rppd w=0.5u l=40u b=0
xrgrn gate_rn split_n grx rppd w=0.5u l=40u b=0

* Split step feed-forward
* A replica gate sits behind 20 kohm and 10 pF, so a split switched at the
* resistor alone would take about 200 ns to arrive. Each kick node swings
* by the whole diode voltage, and 7.4u x 7.4u (about 80 fF) against the
* gate's 10.4 pF gives about the ladder's 1/143 share of it at once. The signal
* gates carry the same capacitors to grx so the four gate networks match.
xcfp gate_rp kick_p cap_cmim w=7.4u l=7.4u
xcfn gate_rn kick_n cap_cmim w=7.4u l=7.4u
xcfa gate_p grx cap_cmim w=7.4u l=7.4u
xcfb gate_n grx cap_cmim w=7.4u l=7.4u

* Bias diode
* six 4u/4u units, 0.42 to 0.45 V at 40 to 70 uA, so the ibias port stays
* between 0.25 V and vdd - 0.3 V and the tail keeps 0.18 V or more
xmda ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdb ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdc ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdd ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmde ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdf ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Shared tail on the centre tap
* Three units, half the diode's current. The signal pair draws its share of
* the tail from the coil ends, so the tail current loads the tank, and six
* units took the carrier at ss_hot down to 34 mV. The tap carries no
* capacitor of its own, because after a strong burst only the tail pulls it
* back down.
xmta tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtc tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Threshold split ladder
* The replica gates sit dV above and below the signal gates' bias, and the
* two currents balance for a carrier of about 2 sqrt(2) dV / (1 + n) peak,
* where n is the slope factor. dV is a share of the bias diode's voltage,
* 0.42 to 0.45 V at every corner, so the threshold is a carrier amplitude
* at every temperature. The ladder gives 4.9% of it while the output is low
* and 4.2% while it is high (taps one 965 ohm unit apart), which puts the
* carrier thresholds near 29 and 25 mV.
xrla ibias split_p_lo grx rppd w=2u l=7.2u b=0
xrlb split_p_lo bias_mid grx rppd w=2u l=44.5u b=0
xrlc bias_mid split_n_lo grx rppd w=2u l=44.5u b=0
xrld split_n_lo split_n_hi grx rppd w=2u l=7.2u b=0
xrle split_n_hi grx grx rppd w=0.5u l=40.1u b=5

* Split switches
* NMOS alone passes the 0.4 V taps with the gate at vdd. The keepers hold
* each split at its output-low tap while vdd is too low for the switches,
* and remove a floating operating point with both switches off. They match
* the 20 kohm gate resistors, because on a 5 us power-up the replica gates
* charge their coupling capacitors through them, and 114 kohm keepers let
* them lag the signal gates by up to 100 mV, a false carrier. In the
* output-high state they take about a tenth off the split's step.
xsph split_p decision_b ibias grx sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xspl split_p decision split_p_lo grx sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnh split_n decision_b split_n_hi grx sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsnl split_n decision split_n_lo grx sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrkp split_p ibias grx rppd w=0.5u l=40u b=0
xrkn split_n split_n_hi grx rppd w=0.5u l=40u b=0

* Kick reference
* The kick switches draw their high level from this filtered copy of
* ibias. While the decision crosses mid-rail both switches of a pair
* conduct, and taken straight from ibias that pulled the bias down by 17 mV
* at ss_hot and put a 2.5 ns glitch on a slow falling edge.
xrkr ibias kick_ref grx rppd w=0.5u l=36u b=5
xckr kick_ref grx cap_cmim w=40u l=40u

* Kick switches
xkph kick_p decision_b kick_ref grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkpl kick_p decision grx grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xknh kick_n decision kick_ref grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xknl kick_n decision_b grx grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail current share from vdd
* Most of the diode current comes from vdd through this resistor, because the
* PTAT bias alone would spread the load drop 2.5 times over the corners. The
* current also makes up the 3.5 uA that the split ladder draws.
xrtop vdd ibias grx rppd w=0.5u l=6.5u b=3

* Signal pair
* 192u/1.33u (256 um^2), in weak inversion at about 5 to 9 uA, with
* sigma(VT) of 0.24 mV. Each gate takes one coil end and each source the
* other, so a device sees the whole carrier from gate to source. In weak
* inversion the source counts n times the gate, which makes the response
* about five times that of gates driven against a common source.
xm1 rect gate_p inn grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm2 rect gate_n inp grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Replica pair
xm3 ref gate_rp tap grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm4 ref gate_rn tap grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Loads and filter
* About 20 kohm (75 squares, 1 um wide against mismatch), 0.2 to 0.37 V of
* drop. With the node capacitance (drains, comparator input, wire) this is
* the envelope filter, about 5 ns.
xrls vdd rect grx rppd w=1u l=24.4u b=2
xrlr vdd ref grx rppd w=1u l=24.4u b=2

* Bias node decoupling
xcbs ibias grx cap_cmim w=40u l=40u
xcbm bias_mid grx cap_cmim w=20u l=20u
xcbpl split_p_lo grx cap_cmim w=20u l=20u
xcbnl split_n_lo grx cap_cmim w=20u l=20u
xcbnh split_n_hi grx cap_cmim w=20u l=20u

.ends rx_rectifier
