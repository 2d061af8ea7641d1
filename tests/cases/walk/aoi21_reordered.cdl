* ----------------------------------------------------------------------------
* aoi21_reordered.cdl
* The AOI21 with its instances in another order
* ----------------------------------------------------------------------------

* CMOS Logic Building Blocks, section 5.7.1, Figure 5.22
.SUBCKT aoi21_reordered a b c y VDD VSS
Xnb m  b VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xpb d  b y   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xna m  a y   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xpa d  a y   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xnc VSS c y  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xpc VDD c d  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
.ENDS
