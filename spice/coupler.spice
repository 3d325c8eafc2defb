* Coupler coils
* The kit has no inductor model for ngspice, so each coil is ideal L, K and R.
* A coil is two 1.667 nH halves aiding at k = 0.5 (5.0 nH end to end), with
* 2 ohm of winding resistance in series at each end and 341 ohm across the
* inductance, which sets Q = 4.0 at 2 GHz. Half-to-half couplings are 3/4 of
* the end-to-end values, because four half pairs make one coil pair.

.param coil_half_l = 1.6667n
.param coil_rs = 2.0
.param coil_rp = 341.1
.param coil_k_halves = 0.5
.param coil_k_rx = {0.75 * 0.008}
.param coil_kp = -0.02
.param coil_kp_near = {0.75 * coil_kp}
.param coil_kp_far = {0.75 * -0.005}

.subckt coupler t1p t1n t1c t2p t2n t2c t3p t3n t3c rp rn rc

* coil 1
rs1p t1p 1i {coil_rs}
rs1n 1j t1n {coil_rs}
rp1 1i 1j {coil_rp}
l1a 1i t1c {coil_half_l}
l1b t1c 1j {coil_half_l}
k1 l1a l1b {coil_k_halves}

* coil 2
rs2p t2p 2i {coil_rs}
rs2n 2j t2n {coil_rs}
rp2 2i 2j {coil_rp}
l2a 2i t2c {coil_half_l}
l2b t2c 2j {coil_half_l}
k2 l2a l2b {coil_k_halves}

* coil 3
rs3p t3p 3i {coil_rs}
rs3n 3j t3n {coil_rs}
rp3 3i 3j {coil_rp}
l3a 3i t3c {coil_half_l}
l3b t3c 3j {coil_half_l}
k3 l3a l3b {coil_k_halves}

* RX coil
rsrp rp ri {coil_rs}
rsrn rj rn {coil_rs}
rpr ri rj {coil_rp}
lra ri rc {coil_half_l}
lrb rc rj {coil_half_l}
kr lra lrb {coil_k_halves}

* each TX coil to RX, through the molding
k1ra l1a lra {coil_k_rx}
k1rb l1a lrb {coil_k_rx}
k1rc l1b lra {coil_k_rx}
k1rd l1b lrb {coil_k_rx}
k2ra l2a lra {coil_k_rx}
k2rb l2a lrb {coil_k_rx}
k2rc l2b lra {coil_k_rx}
k2rd l2b lrb {coil_k_rx}
k3ra l3a lra {coil_k_rx}
k3rb l3a lrb {coil_k_rx}
k3rc l3b lra {coil_k_rx}
k3rd l3b lrb {coil_k_rx}

* coplanar TX neighbours, negative
k12a l1a l2a {coil_kp_near}
k12b l1a l2b {coil_kp_near}
k12c l1b l2a {coil_kp_near}
k12d l1b l2b {coil_kp_near}
k23a l2a l3a {coil_kp_near}
k23b l2a l3b {coil_kp_near}
k23c l2b l3a {coil_kp_near}
k23d l2b l3b {coil_kp_near}
k13a l1a l3a {coil_kp_far}
k13b l1a l3b {coil_kp_far}
k13c l1b l3a {coil_kp_far}
k13d l1b l3b {coil_kp_far}

* coil ends across the molding, for the common-mode study
c1p t1p rp 2f
c1n t1n rn 2f
c2p t2p rp 2f
c2n t2n rn 2f
c3p t3p rp 2f
c3n t3n rn 2f

.ends coupler
