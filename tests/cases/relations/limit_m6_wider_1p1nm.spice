* XM6 1.1 nm wider than XM5, just past the tolerance: breaks W_M5 = W_M6
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u
XM6 Y N1 VDD VDD sg13_lv_pmos w=4.0011u l=0.13u
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends PSTR
