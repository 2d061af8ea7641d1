* ----------------------------------------------------------------------------
* nand3.cdl
* Three-input NAND of the reference chapter, section 5.6
* ----------------------------------------------------------------------------

* CMOS Logic Building Blocks, section 5.6, matrix (5.2)
.SUBCKT nand3 a b c y VDD VSS
Xpa y  a VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xpb y  b VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xpc y  c VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xna s1 a VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xnb s2 b s1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xnc y  c s2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
.ENDS
