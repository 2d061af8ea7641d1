* ----------------------------------------------------------------------------
* floating_gate.cdl
* Inverter whose nMOS gate net B reaches no diffusion
* ----------------------------------------------------------------------------

.SUBCKT floating_gate A Y VDD VSS
Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
Xn1 Y B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
.ENDS
