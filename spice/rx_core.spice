* RX core, rectifier and comparator

.include rx_rectifier.spice
.include rx_comparator.spice

.subckt rx_core inp inn out vdd grx ibias_rect ibias_cmp
xrectifier inp inn rect ref vdd grx ibias_rect rx_rectifier
xcomparator rect ref out vdd grx ibias_cmp rx_comparator
.ends rx_core
