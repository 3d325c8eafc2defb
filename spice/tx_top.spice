* TX top

.subckt tx_top pwm vtx gtx t1p t1n t1c t2p t2n t2c t3p t3n t3c

* buffer the PWM, both polarities
* minimum-length inverters, the second twice the first, for the drives and
* the timing chain
xiba pwmb pwm gtx gtx sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xibb pwmb pwm vtx vtx sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xioa pwmi pwmb gtx gtx sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xiob pwmi pwmb vtx vtx sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u

* drop the stack feed through the ballast
* 40u wide and 2u long, about 14 ohm: 8% of vtx at the running stack current
xbal vtx vtxi gtx rppd w=40u l=2u

* hold nodes A and B at 2/3 and 1/3 of the stack
* About 380 ohm a leg and 1 mA through the string, so that a few tens of uA
* of bias mismatch into node B moves it by only millivolts while keyed off.
* 9.6 pF MIMs hold the nodes across a burst's start.
xdv3 vtxi t2c gtx rppd w=4u l=5.8u
xdv2 t2c t1c gtx rppd w=4u l=5.8u
xdv1 t1c gtx gtx rppd w=4u l=5.8u
xdc3 vtxi t2c cap_cmim w=80u l=80u
xdc2 t2c t1c cap_cmim w=80u l=80u
xdc1 t1c gtx cap_cmim w=80u l=80u

* join the centre taps of coils 2 and 3 at node A through their wire
rwa t3c t2c 0.1

* feed every hold node from one reference
xbias vtx gtx hold1 hold2 hold3 t1c tx_bias

* time the start of all three stages from one chain
xtim pwmi vtx gtx fast fast_b comp comp_b kick kick_b tx_timing

* stage 1, NMOS from node B to gtx
xdr1 pwmb vtx gtx clamp1 tx_drive
xst1 t1p t1n gtx gtx clamp1 hold1 rb1 g1p g1n tx_stage_n cp_side=33.5u
xsw1 hold1 rb1 g1p g1n gtx comp fast fast_b comp comp_b vtx gtx tx_start

* stage 2, NMOS in an isolated p-well from node A to node B
* The isolbox is an estimate, 120 um square, sized to enclose the stage.
xdr2 pwmb vtx t1c clamp2 tx_drive
xst2 t2p t2n t1c t1c clamp2 hold2 rb2 g2p g2n tx_stage_n cp_side=37.5u
xsw2 hold2 rb2 g2p g2n t1c comp fast_b comp_b vtx tx_start_m
xiso t1c vtx gtx isolbox w=120u l=120u

* stage 3, PMOS from the ballasted feed to node A
* Its gates move down to the bias, so its return capacitor takes the falling
* charge line. 30 pF of hold against about 7.8 pC of gate charge.
xdr3 pwmi vtx gtx clamp3 tx_drive
xst3 t3p t3n vtxi clamp3 hold3 rb3 g3p g3n tx_stage_p cp_side=19.5u
xsw3 hold3 rb3 g3p g3n vtxi comp_b fast fast_b comp comp_b vtx gtx tx_start
+ wn=200u ngn=50 wp=300u ngp=75 hold_side=141u charge_side=67u

* lock the stages in phase
* Cs of 1.54 pF between neighbouring drains
xcs1p t1p t2p cap_cmim w=32u l=32u
xcs1n t1n t2n cap_cmim w=32u l=32u
xcs2p t2p t3p cap_cmim w=32u l=32u
xcs2n t2n t3n cap_cmim w=32u l=32u

* kick every tank the same way at t3
* Cs holds the p drains in phase, so each p drain takes the rising line and
* each n drain the falling one.
xk1p t1p kick cap_cmim w=8u l=8u
xk1n t1n kick_b cap_cmim w=8u l=8u
xk2p t2p kick cap_cmim w=8u l=8u
xk2n t2n kick_b cap_cmim w=8u l=8u
xk3p t3p kick cap_cmim w=8u l=8u
xk3n t3n kick_b cap_cmim w=8u l=8u

* return the start charge to nodes A and B
* The gates of stage 3 draw about 6.8 pC through C_B and the coils out of
* node A as they move to the bias, which dipped it by 0.16 V at tt. 2.7 pF
* and 0.9 pF on the rising charge line put most of it back at the same time.
xna t2c comp cap_cmim w=42u l=42u
xnb t1c comp cap_cmim w=25u l=25u

* estimated wire loads
cwpi pwmi gtx 10f
cwpb pwmb gtx 5f

.ends tx_top
