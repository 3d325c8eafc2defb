* TX stage, NMOS pair

.subckt tx_stage_n dp dn src body clamp_p clamp_n bias cp_side=30u

* switch pair, cross-coupled through C_B
xswp dp gp src body sg13_lv_nmos w=192u l=0.13u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u
xswn dn gn src body sg13_lv_nmos w=192u l=0.13u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u
xcbp dn gp cap_cmim w=32u l=32u
xcbn dp gn cap_cmim w=32u l=32u

* bias the gates through R_B
xrbp bias gp body rppd w=1u l=2u
xrbn bias gn body rppd w=1u l=2u

* set the bias level with a replica of the switch
* Its current density also sets what a stage draws while keyed on but not yet
* oscillating, about 6 mA at tt. Keep that under the running stack current, or
* a stage can sit in that state and leave its share to the other two.
xrep bias bias src body sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* hold each gate at the source while keyed off
xclp gp clamp_p src body sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u
xcln gn clamp_n src body sg13_lv_nmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u

* tank capacitance, single-ended to the source
xcpp dp src cap_cmim w={cp_side} l={cp_side}
xcpn dn src cap_cmim w={cp_side} l={cp_side}

* estimated wire loads
cwdp dp src 25f
cwdn dn src 25f
cwgp gp src 10f
cwgn gn src 10f
cwb bias src 5f

.ends tx_stage_n
