* ----------------------------------------------------------------------------
* unused_port.cdl
* Inverter with a port EN on no device
* ----------------------------------------------------------------------------

.SUBCKT unused_port A EN Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
