* ----------------------------------------------------------------------------
* supply_alias.cdl
* Inverter on GND with a VSS port beside it
* ----------------------------------------------------------------------------

.SUBCKT supply_alias A Y VDD VSS GND
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A GND VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
