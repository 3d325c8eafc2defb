* Isolated PWM link

.subckt link pwm vtx gtx vdd grx out
xtx pwm vtx gtx t1p t1n t1c t2p t2n t2c t3p t3n t3c tx_top
xcoil t1p t1n t1c t2p t2n t2c t3p t3n t3c rp rn rc coupler
xrx rp rn rc vdd grx out rx_top
.ends link
