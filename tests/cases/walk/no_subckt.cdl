* ----------------------------------------------------------------------------
* no_subckt.cdl
* Comments and .END only, no subcircuit
* ----------------------------------------------------------------------------

* Xp1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
.END
