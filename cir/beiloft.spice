* Beiloft rectifier and 1.0 V shunt-regulated supply

.subckt beiloft rfp rfn range_hi vout pgood vss

* RECTIFIER AND LADDERS
xcore rfp rfn range_hi vout vss rectifier_core
xcap vout vss output_cap

* BIAS
xref vout vss vref ibias_ota ibias_cmp ready_b reference
xdiv vout vss fb sense divider

* SHUNT REGULATOR
xota vout vss fb vref ibias_ota ready_b gate ota
xshunt vout vss gate ready_b shunt

* POWER GOOD
xcmp vout vss sense vref ibias_cmp ready_b pgood comparator

.ends beiloft
