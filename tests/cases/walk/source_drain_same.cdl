* ----------------------------------------------------------------------------
* source_drain_same.cdl
* Inverter whose nMOS has source and drain on Y
* ----------------------------------------------------------------------------

.SUBCKT source_drain_same A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A Y   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
