* TX top

.subckt tx_top pwm vtx gtx t1p t1n t1c t2p t2n t2c t3p t3n t3c

* buffer the PWM, both polarities
* minimum-length inverters, the second twice the first, for the three drives
xiba pwmb pwm gtx gtx sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xibb pwmb pwm vtx vtx sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xioa pwmi pwmb gtx gtx sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xiob pwmi pwmb vtx vtx sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* drop the stack feed through the ballast
* 40u wide and 2u long, about 14 ohm: 8% of vtx at the running stack current
xbal vtx vtxi gtx rppd w=40u l=2u

* hold nodes A and B at 2/3 and 1/3 of the stack
* 46 squares a leg, about 12 kohm, 30 uA through the string. 9.6 pF MIMs hold
* the nodes across a burst's start.
xdv3 vtxi t2c gtx rppd w=0.5u l=23u
xdv2 t2c t1c gtx rppd w=0.5u l=23u
xdv1 t1c gtx gtx rppd w=0.5u l=23u
xdc3 vtxi t2c cap_cmim w=80u l=80u
xdc2 t2c t1c cap_cmim w=80u l=80u
xdc1 t1c gtx cap_cmim w=80u l=80u

* join the centre taps of coils 2 and 3 at node A through their wire
rwa t3c t2c 0.1

* mirror every stage bias from one reference
xbias vtx gtx ref refn tx_bias

* stage 1, NMOS from node B to gtx
xdr1 pwmi vtx gtx bias1 clp1 cln1 ref refn tx_drive
xst1 t1p t1n gtx gtx clp1 cln1 bias1 tx_stage_n cp_side=35.1u

* stage 2, NMOS in an isolated p-well from node A to node B
* The isolbox is an estimate, 120 um square, sized to enclose the stage.
xdr2 pwmi vtx t1c bias2 clp2 cln2 ref refn tx_drive
xst2 t2p t2n t1c t1c clp2 cln2 bias2 tx_stage_n cp_side=38.4u
xiso t1c vtx gtx isolbox w=120u l=120u

* stage 3, PMOS from the ballasted feed to node A
* Its drive takes the inverted PWM, so the PMOS clamps open and the bias sink
* runs while keyed on. The clamp lines cross so that the n side is released
* first, which swings the coil the same way as the NMOS stages.
xdr3 pwmb vtx gtx bias3 clp3 cln3 ref refn tx_drive
xst3 t3p t3n vtxi cln3 clp3 bias3 tx_stage_p cp_side=23.9u

* lock the stages in phase
* Cs of 1.54 pF between neighbouring drains
xcs1p t1p t2p cap_cmim w=32u l=32u
xcs1n t1n t2n cap_cmim w=32u l=32u
xcs2p t2p t3p cap_cmim w=32u l=32u
xcs2n t2n t3n cap_cmim w=32u l=32u

* estimated wire loads
cwpi pwmi gtx 10f
cwpb pwmb gtx 5f

.ends tx_top
