* XM5 as two parallel devices of 2u (m=2): W_M5 = w * m = 4u, all four hold
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=5 m=2
XM6 Y N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSTR
