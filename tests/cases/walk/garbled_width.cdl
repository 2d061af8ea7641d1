* ----------------------------------------------------------------------------
* garbled_width.cdl
* Inverter whose nMOS width is no number
* ----------------------------------------------------------------------------

.SUBCKT garbled_width A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_lv_nmos w=wide l=0.13u ng=1
.ENDS
