* ----------------------------------------------------------------------------
* foreign_model.cdl
* Inverter with a thick-oxide nMOS of the kit
* ----------------------------------------------------------------------------

.SUBCKT foreign_model A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1
.ENDS
