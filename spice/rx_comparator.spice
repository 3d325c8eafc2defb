* RX hysteretic comparator

.subckt rx_comparator rect ref out vdd grx ibias decision stage_b

* Bias diode
* 2u/2u, the unit of every tail here, holding the ibias port near 0.45 V
xmb ibias ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Preamplifier tail
* Four units of the bias diode, 14 to 34 uA. Eight units dropped 0.58 V on
* the loads at ss_hot, which put the input pair in triode and the gain below 1.
xmpa tail_pre ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb tail_pre ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpc tail_pre ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd tail_pre ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input pair
* 14u/2u in two fingers (28 um^2), with sigma(VT) of 0.74 mV, 0.5% of the
* load drop for the pair. A larger pair loads rect and ref and slows the envelope.
xmi1 pre_a rect tail_pre grx sg13_lv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
xmi2 pre_b ref tail_pre grx sg13_lv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u

* Preamplifier loads
* About 24 kohm, for a gain of 3 to 5 and an output 0.18 to 0.37 V below
* vdd. A PMOS diode load here would put the input pair out of saturation,
* because its inputs sit only 0.2 to 0.35 V below vdd.
xrpa vdd pre_a grx rppd w=1u l=30u b=2
xrpb vdd pre_b grx rppd w=1u l=30u b=2

* Hysteresis stage tail
* Twelve units, 41 to 102 uA. The latch nodes swing about 0.3 V, and with six
* units they took 8 to 10 ns to return after a 2 mV overdrive at ss_hot.
xmta tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtb tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtc tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtd tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmte tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtf tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtg tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmth tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmti tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtj tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtk tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtl tail ibias grx grx sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Hysteresis stage inputs, crossed so that out is high for rect below ref
* 4u/0.5u, a light load on the preamplifier, whose gain divides their offset
xmh1 side_a pre_b tail grx sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh2 side_b pre_a tail grx sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Diode and cross-coupled loads
* Cross-coupled units 12% wider than the diodes. The DC sweep of
* benches/comparator_dc.spice finds no hysteresis above its 5 uV step at any
* locked corner, so the stage adds positive feedback and gain without
* latching. Wider cross-coupled units give a fast latch but over 5 mV of
* hysteresis at 125 C, where the preamplifier gain is lowest. Short L keeps
* the latch nodes light.
xmla side_a side_a vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlb side_b side_b vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmxa side_a side_b vdd vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
xmxb side_b side_a vdd vdd sg13_lv_pmos w=4.5u l=0.25u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* Output stage
* PMOS copies of the two diode loads, compared in a 4u/0.5u NMOS mirror
xmoa mirror side_a vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmob stage side_b vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmna mirror mirror grx grx sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnb stage mirror grx grx sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Output inverters
* the second one drives a kit inverter and 50 fF
xi1n stage_b stage grx grx sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1p stage_b stage vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n out stage_b grx grx sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p out stage_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Decision for the threshold split
* stage_b and this inverse of it drive the rectifier's split and kick
* switches. A weak inverter back onto stage_b latches the pair, so both
* switch within a fraction of a nanosecond however slowly stage crosses.
* Without it, a slow crossing left both near mid-rail for 5 ns, the kick
* nodes moved out of step and the replica gates dipped together, which
* pushed rect - ref back and put a 2.5 ns glitch on the falling edge at
* ss_hot.
xi3n decision stage_b grx grx sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3p decision stage_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4n stage_b decision grx grx sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi4p stage_b decision vdd vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends rx_comparator
