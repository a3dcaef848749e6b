* PSTR that holds a copy of itself
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XAGAIN N1 Y VDD VSS PSTR
.ends PSTR
