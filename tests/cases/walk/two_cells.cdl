* ----------------------------------------------------------------------------
* two_cells.cdl
* Inverter and buffer in one file
* ----------------------------------------------------------------------------

.SUBCKT inverter A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS

.SUBCKT buffer A X VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp2 X Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u
+ ng=1
Xn2 X Y VSS VSS sg13_lv_nmos w=0.60u l=0.13u $ continued line above
+ ng=1
.ENDS
