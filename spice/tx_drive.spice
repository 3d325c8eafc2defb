* TX stage drive

.subckt tx_drive pwm hi lo bias_out clamp_p clamp_n ref refn

* take the PWM into the stage's own rails
* minimum-length inverters, PMOS twice the NMOS width
xina a pwm lo lo sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinb a pwm hi hi sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xena en a lo lo sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xenb en a hi hi sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* drive the first clamp
xcpa clamp_p en lo lo sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcpb clamp_p en hi hi sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* delay the second clamp by two loaded inverters
* narrow inverters on 13 fF MIMs, about 0.2 ns of stagger
xd1a d1 en lo lo sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd1b d1 en hi hi sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd1c d1 lo cap_cmim w=3u l=3u
xd2a d2 d1 lo lo sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd2b d2 d1 hi hi sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd2c d2 lo cap_cmim w=3u l=3u

* delay the end of the bias boost by two more
xd3a d3 d2 lo lo sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd3b d3 d2 hi hi sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd3c d3 lo cap_cmim w=4u l=4u
xd4a d4 d3 lo lo sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd4b d4 d3 hi hi sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xd4c d4 lo cap_cmim w=4u l=4u

* drive the second clamp
xcna clamp_n d2 lo lo sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xcnb clamp_n d2 hi hi sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* source the mirrored bias current while the input is high
* 40u/0.26u mirror, ten times the tx_bias diode
xmir m ref hi hi sg13_lv_pmos w=40u l=0.26u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xsup bias_out a m hi sg13_lv_pmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* boost the bias node toward the input's new level for the first nanosecond
* The gates start each burst at the source, so they draw about 1 pC each
* through R_B. The mirror alone would take several nanoseconds to supply it.
xbua bu a hi hi sg13_lv_pmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xbub bias_out d4 bu hi sg13_lv_pmos w=64u l=0.13u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u
xbda bd a lo lo sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xbdb bias_out d4 bd lo sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* sink the mirrored bias current while the input is low
* 22u/0.26u NMOS mirror, eleven times the tx_bias sink diode
xsdn bias_out a x lo sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmin x refn lo lo sg13_lv_nmos w=22u l=0.26u ng=2 ad=4.18p as=7.48p pd=22.76u ps=45.36u

* estimated wire loads
cwa a lo 3f
cwen en lo 5f
cwcp clamp_p lo 15f
cwcn clamp_n lo 15f
cwb bias_out lo 10f

.ends tx_drive
