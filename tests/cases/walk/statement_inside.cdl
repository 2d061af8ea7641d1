* ----------------------------------------------------------------------------
* statement_inside.cdl
* Inverter with a .PARAM line inside the subcircuit
* ----------------------------------------------------------------------------

.SUBCKT statement_inside A Y VDD VSS
.PARAM wn=0.60u
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
