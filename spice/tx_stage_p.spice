* TX stage, PMOS pair

.subckt tx_stage_p dp dn src clamp hold rb gp gn cp_side=20u

* switch pair, cross-coupled through C_B
* 518u, 2.7 times the NMOS width for the same switch resistance. C_B of
* 6.1 pF grows with the larger PMOS gate.
xswp dp gp src src sg13_lv_pmos w=518u l=0.13u ng=96 ad=98.42p as=100p pd=554.5u ps=565.9u
xswn dn gn src src sg13_lv_pmos w=518u l=0.13u ng=96 ad=98.42p as=100p pd=554.5u ps=565.9u
xcbp dn gp cap_cmim w=64u l=64u
xcbn dp gn cap_cmim w=64u l=64u

* bias the gates through R_B
* 2 squares, about 520 ohm, as in the NMOS stages
xrbp rb gp src rppd w=1u l=2u
xrbn rb gn src rppd w=1u l=2u

* set the hold level with a replica of the switch
* 48u, about 1/11 of the switch as in the NMOS stages (16u of 192u)
xrep hold hold src src sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* hold each gate at the source while keyed off
* 40u, the PMOS counterpart of the 32u NMOS clamps
xclp gp clamp src src sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xcln gn clamp src src sg13_lv_pmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* tank capacitance, single-ended to the source
* smaller than the NMOS stages' because the PMOS drains add more capacitance
xcpp dp src cap_cmim w={cp_side} l={cp_side}
xcpn dn src cap_cmim w={cp_side} l={cp_side}

* estimated wire loads
cwdp dp src 40f
cwdn dn src 40f
cwgp gp src 15f
cwgn gn src 15f
cwh hold src 5f

.ends tx_stage_p
