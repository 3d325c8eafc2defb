* RX rectifier

.subckt rx_rectifier inp inn tap rect ref vdd grx ibias hold hold_b

* Input coupling
xccpa inp gate_p cap_cmim w=80u l=40u
xccpb inp gate_p cap_cmim w=80u l=40u
xccna inn gate_n cap_cmim w=80u l=40u
xccnb inn gate_n cap_cmim w=80u l=40u

* Gate bias resistors
xrgp gate_p bias_mid grx rppd w=0.5u l=40u b=0
xrgn gate_n bias_mid grx rppd w=0.5u l=40u b=0

* Replica gate coupling, to the centre tap as the signal gates are through the coil
xcrpa gate_rp tap cap_cmim w=80u l=40u
xcrpb gate_rp tap cap_cmim w=80u l=40u
xcrna gate_rn tap cap_cmim w=80u l=40u
xcrnb gate_rn tap cap_cmim w=80u l=40u
xrgrp gate_rp split_p grx rppd w=0.5u l=40u b=0
xrgrn gate_rn split_n grx rppd w=0.5u l=40u b=0

* Feed-forward of the split step
xcfp gate_rp kick_p cap_cmim w=7.2u l=7.2u
xcfn gate_rn kick_n cap_cmim w=7.2u l=7.2u
xcfa gate_p grx cap_cmim w=7.2u l=7.2u
xcfb gate_n grx cap_cmim w=7.2u l=7.2u

* Bias diode
xmda ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdb ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdc ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdd ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmde ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdf ibias ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Shared tail on the centre tap
xmta tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtb tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtc tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtd tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmte tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtf tap ibias grx grx sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xctap tap grx cap_cmim w=30u l=30u

* Split ladder
xrla ibias split_p_lo grx rppd w=2u l=7.2u b=0
xrlb split_p_lo bias_mid grx rppd w=2u l=44.5u b=0
xrlc bias_mid split_n_lo grx rppd w=2u l=44.5u b=0
xrld split_n_lo split_n_hi grx rppd w=2u l=7.2u b=0
xrle split_n_hi grx grx rppd w=0.5u l=36u b=5

* Split switches
xsph split_p hold_b ibias grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspl split_p hold split_p_lo grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnh split_n hold_b split_n_hi grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnl split_n hold split_n_lo grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkeepp split_p vdd ibias grx sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkeepn split_n vdd split_n_hi grx sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkph kick_p hold_b ibias grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkpl kick_p hold grx grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xknh kick_n hold ibias grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xknl kick_n hold_b grx grx sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Tail current share from vdd
xrtop vdd ibias grx rppd w=0.5u l=6.5u b=3

* Signal pair, each gate on one coil end and its source on the other
xm1 rect gate_p inn grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm2 rect gate_n inp grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Replica pair
xm3 ref gate_rp tap grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u
xm4 ref gate_rn tap grx sg13_lv_nmos w=192u l=1.33u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u

* Loads and filter
xrls vdd rect grx rppd w=1u l=13u b=2
xrlr vdd ref grx rppd w=1u l=13u b=2

* Bias node decoupling
xcbs ibias grx cap_cmim w=40u l=40u
xcbm bias_mid grx cap_cmim w=20u l=20u
xcbpl split_p_lo grx cap_cmim w=20u l=20u
xcbnl split_n_lo grx cap_cmim w=20u l=20u
xcbnh split_n_hi grx cap_cmim w=20u l=20u

.ends rx_rectifier
