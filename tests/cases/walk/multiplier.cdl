* ----------------------------------------------------------------------------
* multiplier.cdl
* Inverter with m=2 on the pMOS
* ----------------------------------------------------------------------------

.SUBCKT multiplier A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=2
Xn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
