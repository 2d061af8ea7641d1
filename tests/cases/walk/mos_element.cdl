* ----------------------------------------------------------------------------
* mos_element.cdl
* Inverter whose nMOS is an M element, not a subcircuit
* ----------------------------------------------------------------------------

.SUBCKT mos_element A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Mn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS
