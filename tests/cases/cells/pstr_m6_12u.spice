* PSTR with XM6 at 12 um in 5 fingers, which the PMOS row cannot hold (2.4 um fingers)
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 Y N1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=5
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSTR
