* ----------------------------------------------------------------------------
* tspc_dff_1.cdl
* TSPC D flip-flop, LVS reference
* ----------------------------------------------------------------------------

.SUBCKT tspc_dff_1 CLK D Q VDD VSS
Xp1 sa D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xp2 X CLK sa VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 X D VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp3 Y CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2 Y X sc VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn3 sc CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp4 QB Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn5 QB Y sd VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
Xn4 sd CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
Xp6 Q QB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn6 Q QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
