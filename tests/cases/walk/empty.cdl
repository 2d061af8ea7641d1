* ----------------------------------------------------------------------------
* empty.cdl
* A subcircuit without devices
* ----------------------------------------------------------------------------

.SUBCKT empty A Y VDD VSS
.ENDS
