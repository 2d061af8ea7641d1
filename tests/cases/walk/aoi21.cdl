* ----------------------------------------------------------------------------
* aoi21.cdl
* AND-OR-invert of eqn 5.6, section 5.7.1
* ----------------------------------------------------------------------------

* CMOS Logic Building Blocks, section 5.7.1, Figure 5.22
.SUBCKT aoi21 a b c y VDD VSS
Xpc d  c VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xpa y  a d   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xpb y  b d   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xnc y  c VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xna y  a m   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xnb m  b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
.ENDS
