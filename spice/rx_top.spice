* RX top with coil tuning, core and bias

* Tuning
* rx_tune_ghz is the carrier that the carrier bench gives at tt, and C_rx
* resonates the 5 nH coil there. About 0.8 pF of the tank comes from the
* drawn rectifier (the signal gates through Cc, the signal pair's gate to
* source capacitance across the coil, its source junctions and dummies on
* the coil ends) and from wiring, so the MIM supplies the rest. The value is
* set on the extracted core, where it gives the most carrier at tt and
* ss_hot. The schematic alone peaks near 0.5 pF.
.param rx_tune_ghz = 1.985
.param rx_coil_l = 5n
.param rx_tank_load = 0.8p
.param rx_crx = {1 / ((2 * 3.14159265 * rx_tune_ghz * 1e9)**2 * rx_coil_l) - rx_tank_load}
.param rx_crx_side = {sqrt(rx_crx / 1.5e-3)}

.subckt rx_top rp rn rc vdd grx out

* Centre tap to the rectifier's tail
* 0.5 ohm wire estimate
rwtap rc tap 0.5

* Tuning capacitor
xcrx rp rn cap_cmim w={rx_crx_side} l={rx_crx_side}

xcore rp rn tap out vdd grx ibias_rect ibias_cmp rx_core
xbias vdd grx ibias_rect ibias_cmp rx_bias

* Wire estimates
cwrp rp grx 20f
cwrn rn grx 20f
cwbr ibias_rect grx 10f
cwbc ibias_cmp grx 10f
.ends rx_top
