* TX start switches, middle stage

.subckt tx_start_m hold rb gp gn src charge fast_b run_b vtx
+ wp=100u ngp=25 hold_side=82u charge_side=36u

* tie each gate to the hold node for the start window
* PMOS only, because the hold node sits about 0.93 V up, where an NMOS driven
* to vtx has no overdrive. The gates take the timing lines directly.
xfpp gp fast_b hold vtx sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={wp*0.19e-6} as={wp*0.2e-6} pd={wp*1.1} ps={wp*1.14}
xfpn gn fast_b hold vtx sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={wp*0.19e-6} as={wp*0.2e-6} pd={wp*1.1} ps={wp*1.14}

* connect R_B while keyed on
xrnp rb run_b hold vtx sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* hold the bias level between bursts
xhold hold src cap_cmim w={hold_side} l={hold_side}

* return the gate charge from the timing line
xq hold charge cap_cmim w={charge_side} l={charge_side}

.ends tx_start_m
