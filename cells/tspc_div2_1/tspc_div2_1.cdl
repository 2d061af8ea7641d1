* ----------------------------------------------------------------------------
* tspc_div2_1.cdl
* TSPC divide-by-2, LVS reference
* ----------------------------------------------------------------------------

.SUBCKT tspc_div2_1 CLK Q VDD VSS
Xp1 sa S VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xp2 X CLK sa VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 X S VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp3 Y CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2 Y X sc VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn3 sc CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp4 S Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn5 S Y sd VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn4 sd CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp7 SB S VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Xn7 SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
Xp6 Q SB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn6 Q SB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
