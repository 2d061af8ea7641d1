* ----------------------------------------------------------------------------
* no_pmos.cdl
* Pass nMOS alone, no pull-up row
* ----------------------------------------------------------------------------

.SUBCKT no_pmos A G Y VSS
Xn1 Y G A VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
