* a PSTR whose ports are not A Y VDD VSS: its input and output cannot be told, so it fails
.subckt PSTR IN OUT VDD VSS
XM4 N1 IN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 OUT N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 OUT N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSTR
