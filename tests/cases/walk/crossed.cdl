* ----------------------------------------------------------------------------
* crossed.cdl
* Two inverting stages whose pull-ups and pull-downs swap inputs
* ----------------------------------------------------------------------------

* Balanced over the cell, a against b in each group, so no group order
* pairs every column by gate signal
.SUBCKT crossed a b y z VDD VSS
Xp1 y a VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 y b VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
Xp2 z b VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn2 z a VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
