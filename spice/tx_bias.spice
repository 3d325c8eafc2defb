* TX bias reference

.subckt tx_bias vtx gtx ref refn

* feed a PMOS diode from a poly resistor
* 76 squares, about 20 kohm, a few tens of uA of reference. L = 0.26u, the
* same as the mirrors in the drives.
xdio ref ref vtx vtx sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrfd ref gtx gtx rppd w=0.5u l=38u

* copy the current into an NMOS diode for the sinks
xcpy refn ref vtx vtx sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdin refn refn gtx gtx sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* keep the mirror gates quiet
* 0.6 pF each, against the three drives switching together
xdec ref vtx cap_cmim w=20u l=20u
xden refn gtx cap_cmim w=20u l=20u

.ends tx_bias
