* RX core, rectifier and comparator

.include rx_rectifier.spice
.include rx_comparator.spice

.subckt rx_core inp inn tap out vdd grx ibias_rect ibias_cmp
xrectifier inp inn tap rect ref vdd grx ibias_rect decision decision_b rx_rectifier
xcomparator rect ref out vdd grx ibias_cmp decision decision_b rx_comparator
.ends rx_core
