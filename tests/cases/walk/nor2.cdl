* ----------------------------------------------------------------------------
* nor2.cdl
* Two-input NOR of the reference chapter, section 5.4
* ----------------------------------------------------------------------------

* CMOS Logic Building Blocks, section 5.5, matrix (5.1)
.SUBCKT nor2 a b y VDD VSS
Xpa h  a VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xpb y  b h   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xna y  a VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xnb y  b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
.ENDS
