* RX core, rectifier and comparator

.subckt rx_core inp inn out vdd grx ibias_rect ibias_cmp
xrectifier inp inn rect ref vdd grx ibias_rect rx_rectifier
xcomparator rect ref out vdd grx ibias_cmp rx_comparator

* Wire estimates
cwrect rect grx 10f
cwref ref grx 10f
.ends rx_core
