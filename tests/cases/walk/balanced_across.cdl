* ----------------------------------------------------------------------------
* balanced_across.cdl
* Two stages balanced only over the cell, not in each group
* ----------------------------------------------------------------------------

.SUBCKT balanced_across a b c y z VDD VSS
Xp1 s a   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xp2 y b   s   VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 y a   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp3 z c   VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2 z b   m   VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xn3 m c   VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
