* ----------------------------------------------------------------------------
* unbalanced.cdl
* First TSPC stage, CLK on the pull-up only
* ----------------------------------------------------------------------------

.SUBCKT unbalanced CLK D X VDD VSS
Xp1 sa D   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xp2 X  CLK sa  VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 X  D   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
