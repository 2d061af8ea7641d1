* ----------------------------------------------------------------------------
* tgate.cdl
* Transmission gate with its control inverter, section 5.8
* ----------------------------------------------------------------------------

* CMOS Logic Building Blocks, section 5.8, matrix (5.9); s_N is the
* chapter's s with an overbar
.SUBCKT tgate s D y VDD VSS
Xp1 s_N s   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 s_N s   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
Xp2 y   s_N D   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2 y   s   D   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
.ENDS
