* PSTR (right sizes) used two levels down: CHAIN -> STAGE -> PSTR
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 Y N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSTR
.subckt STAGE IN OUT VDD VSS
XS1 IN MID VDD VSS PSTR
XB1 OUT MID VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XB2 OUT MID VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends STAGE
.subckt CHAIN IN OUT VDD VSS
XC1 IN OUT VDD VSS STAGE
.ends CHAIN
