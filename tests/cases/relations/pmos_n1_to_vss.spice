* an extra PMOS XM8 from N1 to VSS with its gate on A (widths of M4 to M7 right): fills no role
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 Y N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM8 N1 A VSS VSS sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends PSTR
