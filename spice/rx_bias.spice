* RX bias

* Beta-multiplier loop with its mirror gate split into two ports, so that the
* loop can be broken for an AC test. rx_bias ties the two together.
.subckt rx_bias_loop vdd grx ibias_rect ibias_cmp gate_drive gate_diode

* NMOS diode
* 4u/1u unit: moderate inversion at 2.5 uA, 1 um long against DIBL
xm1 vn vn grx grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Degenerated NMOS, K = 8
* eight separate units of xm1: weak inversion, and a loop gain near 1/(1 + ln 8)
xm2a gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2b gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2c gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2d gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2e gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2f gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2g gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2h gate_diode vn src grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Degeneration
* 136 squares, about 36 kohm: 2.5 uA a branch at tt
xr1 src grx grx rppd w=0.5u l=68u b=0

* PMOS mirror
* 4u/2u units: Vdsat near 0.15 V, leaving the outputs in saturation up to vdd - 0.3 V
xm4 gate_diode gate_diode vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 vn gate_drive vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Outputs
* two mirror units each: 5 uA a port
xm5a ibias_rect gate_drive vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5b ibias_rect gate_drive vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6a ibias_cmp gate_drive vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6b ibias_cmp gate_drive vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Start-up detector
* 0.15u/20u pull-up: 0.15 to 0.55 uA, far below what the xm1-sized pull-down sinks once vn is up
xm7 sense grx vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8 sense vn grx grx sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Start-up device
* 0.5u/0.5u: pulls the mirror gate down while vn is low, about 25 nA of leakage after at 125 C
xm9 gate_diode sense grx grx sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wire estimates
cw1 vn grx 5f
cw2 gate_diode grx 5f
cw3 gate_drive grx 8f
cw4 src grx 3f
cw5 sense grx 2f
.ends rx_bias_loop

.subckt rx_bias vdd grx ibias_rect ibias_cmp
xloop vdd grx ibias_rect ibias_cmp pgate pgate rx_bias_loop
.ends rx_bias
