* ----------------------------------------------------------------------------
* tspc_nanddff_1.cdl
* TSPC flip-flop with NAND2 at D, LVS reference
* ----------------------------------------------------------------------------

.SUBCKT tspc_nanddff_1 CLK A B Q VDD VSS
XpA sa A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XpB sa B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XpC X CLK sa VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XnA X A sn VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XnB sn B VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xp3 Y CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2 Y X sc VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn3 sc CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp4 QB Y VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn5 QB Y sd VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn4 sd CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp6 QN QB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn6 QN QB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp7 Q QN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn7 Q QN VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
