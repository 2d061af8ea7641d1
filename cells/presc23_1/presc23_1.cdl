* ----------------------------------------------------------------------------
* presc23_1.cdl
* TSPC divide-by-2/3 prescaler, LVS reference
* ----------------------------------------------------------------------------

.SUBCKT presc23_1 CLK MC Q VDD VSS

* First flip-flop, AOI21 at D, stage-3 node S1
XpCa X1 CLK u1 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XpSa u1 S1 t1 VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XpMa t1 MC VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XpQa t1 S2 VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
XnSa X1 S1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
XnMa X1 MC m1 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
XnQa m1 S2 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xp3a Y1 CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2a Y1 X1 sc1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn3a sc1 CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp4a S1 Y1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn5a S1 Y1 sd1 VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn4a sd1 CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1

* Second flip-flop, D = S1, stage-3 node QB
Xp1b sa2 S1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xp2b X2 CLK sa2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
Xn1b X2 S1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xp3b Y2 CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2b Y2 X2 sc2 VSS sg13_lv_nmos w=0.78u l=0.13u ng=1
Xn3b sc2 CLK VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1
Xp4b QB Y2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn5b QB Y2 sd2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
Xn4b sd2 CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1

* S2 inverter for the AOI, and output inverter
Xp7 S2 QB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
Xn7 S2 QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
Xp6 Q QB VDD VDD sg13_lv_pmos w=1.24u l=0.13u ng=1
Xn6 Q QB VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1
.ENDS
