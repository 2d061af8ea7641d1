* ----------------------------------------------------------------------------
* bulk_off_supply.cdl
* Inverter whose pMOS bulk is on its source Y
* ----------------------------------------------------------------------------

.SUBCKT bulk_off_supply A Y VDD VSS
Xp1 Y A VDD Y   sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
