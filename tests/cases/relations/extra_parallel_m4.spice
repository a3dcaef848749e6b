* audit case: an extra 4 um PMOS XM8 in parallel with XM4, so W_M4 = 0.15u + 4u = 4.15u:
* breaks W_M4 = W_M7 and W_M5 > W_M4 (the stretcher stretches 58 ps)
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 Y N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM8 N1 A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
.ends PSTR
