* TX stage clamp drive

.subckt tx_drive pwm hi lo clamp

* shift the PWM into the stage's own rails
* Stages 1 and 2 take the inverted PWM, so the device that turns on at the
* keying edge is the PMOS, whose source sits at vtx. An NMOS there would wait
* in the middle stage for the PWM to pass node B plus a threshold.
xina a pwm lo lo sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinb a pwm hi hi sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u

* drive both clamps
* 8u NMOS, because in the middle stage it pulls down with only 0.76 V of drive
xcla clamp a lo lo sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=9.52u ps=17.36u
xclb clamp a hi hi sg13_lv_pmos w=12u l=0.13u ng=3 ad=2.28p as=3.04p pd=14.28u ps=18.56u

* estimated wire loads
cwa a lo 3f
cwc clamp lo 15f

.ends tx_drive
