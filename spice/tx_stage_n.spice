* TX stage, NMOS pair

.subckt tx_stage_n dp dn src body clamp hold rb gp gn cp_side=30u

* switch pair, cross-coupled through C_B
* 192u in 4u fingers, a few ohms on. C_B of 1.54 pF is several times the
* switch gate, so the gate follows most of the opposite drain swing.
xswp dp gp src body sg13_lv_nmos w=192u l=0.13u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u
xswn dn gn src body sg13_lv_nmos w=192u l=0.13u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u
xcbp dn gp cap_cmim w=32u l=32u
xcbn dp gn cap_cmim w=32u l=32u

* bias the gates through R_B
* 2 squares, about 520 ohm, fed from the hold node through the run switch
xrbp rb gp body rppd w=1u l=2u
xrbn rb gn body rppd w=1u l=2u

* set the hold level with a replica of the switch
* Its current density also sets what a stage draws while keyed on but not yet
* oscillating, about 6 mA at tt. Keep that under the running stack current, or
* a stage can sit in that state and leave its share to the other two.
xrep hold hold src body sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* hold each gate at the source while keyed off
* 32u, so that the gate node dips little below the source at the stop edge
xclp gp clamp src body sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
xcln gn clamp src body sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u

* tank capacitance, single-ended to the source
* cp_side is set per stage in tx_top so that the three free-running
* frequencies agree with Cs and the coil couplings in place.
xcpp dp src cap_cmim w={cp_side} l={cp_side}
xcpn dn src cap_cmim w={cp_side} l={cp_side}

* estimated wire loads
cwdp dp src 25f
cwdn dn src 25f
cwgp gp src 10f
cwgn gn src 10f
cwh hold src 5f

.ends tx_stage_n
