* TX start switches, complementary

.subckt tx_start hold rb gp gn src charge fast fast_b run run_b vtx gtx
+ wn=140u ngn=35 wp=100u ngp=25 hold_side=82u charge_side=36u

* tie each gate to the hold node for the start window
* Both halves are needed because neither passes the bias level alone at
* ss_cold (NMOS 6.4 kohm, PMOS 480 ohm for 140u at the end of the charge).
xfnp gp fast hold gtx sg13_lv_nmos w={wn} l=0.13u ng={ngn} ad={wn*0.19e-6} as={wn*0.2e-6} pd={wn*1.1} ps={wn*1.14}
xfnn gn fast hold gtx sg13_lv_nmos w={wn} l=0.13u ng={ngn} ad={wn*0.19e-6} as={wn*0.2e-6} pd={wn*1.1} ps={wn*1.14}
xfpp gp fast_b hold vtx sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={wp*0.19e-6} as={wp*0.2e-6} pd={wp*1.1} ps={wp*1.14}
xfpn gn fast_b hold vtx sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={wp*0.19e-6} as={wp*0.2e-6} pd={wp*1.1} ps={wp*1.14}

* connect R_B while keyed on
* With R_B open while keyed off, no current runs from the hold node into the
* clamps.
xrnn rb run hold gtx sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=2.5p pd=12u ps=16u
xrnp rb run_b hold vtx sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* hold the bias level between bursts
xhold hold src cap_cmim w={hold_side} l={hold_side}

* return the gate charge from the timing line
* sized for the charge that both gates take at tt, C_B plus Cgs times the bias
xq hold charge cap_cmim w={charge_side} l={charge_side}

.ends tx_start
