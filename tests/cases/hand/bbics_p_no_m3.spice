* BBICS_P without its load M3
.subckt BBICS_P BP VG OUT VDD VSS
XM1 BP BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2 OUT BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends BBICS_P
