* an inverter drives PSTR and another buffers its output (IN -> X1 -> A -> N1 -> Y -> OUT): the
* stretcher is the PSTR, and neither pair that takes in one of the other inverters is one
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 Y N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSTR
.subckt CHAIN3 IN OUT VDD VSS
XP1 A IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 A IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XS1 A Y VDD VSS PSTR
XP2 OUT Y VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 OUT Y VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends CHAIN3
