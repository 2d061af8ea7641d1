* ----------------------------------------------------------------------------
* two_fingers.cdl
* Inverter with ng=2 on the nMOS
* ----------------------------------------------------------------------------

.SUBCKT two_fingers A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
.ENDS
