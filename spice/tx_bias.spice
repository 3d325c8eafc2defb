* TX bias reference

.subckt tx_bias vtx gtx feed1 feed2 feed3 node_b

* feed a PMOS diode from a poly resistor
* 76 squares, about 20 kohm, a few tens of uA of reference. L = 0.26u, the
* same as the mirrors.
xdio ref ref vtx vtx sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrfd ref gtx gtx rppd w=0.5u l=38u

* copy the current into an NMOS diode for the sinks
xcpy refn ref vtx vtx sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdin refn refn gtx gtx sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* source the hold nodes of stages 1 and 2 at all times
* 40u/0.26u, ten times the diode
xfd1 feed1 ref vtx vtx sg13_lv_pmos w=40u l=0.26u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xfd2 feed2 ref vtx vtx sg13_lv_pmos w=40u l=0.26u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* sink the hold node of stage 3 at all times
xfd3 feed3 refn gtx gtx sg13_lv_nmos w=22u l=0.26u ng=2 ad=4.18p as=7.48p pd=22.76u ps=45.36u

* take stage 2's replica current back out of node B
* Sized against the stage 2 feed at tt, so that node B stays at a third of the
* stack while keyed off.
xret node_b refn gtx gtx sg13_lv_nmos w=11u l=0.26u ng=1 ad=2.09p as=3.74p pd=11.38u ps=22.68u

* keep the mirror gates quiet
xdec ref vtx cap_cmim w=20u l=20u
xden refn gtx cap_cmim w=20u l=20u

.ends tx_bias
