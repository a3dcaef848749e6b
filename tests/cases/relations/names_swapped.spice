* audit case: the first-stage pull-down is named XM7 and the second-stage one XM5. By name the
* four relations hold; by connection W_M5 (first stage) = 0.15u and W_M7 (second stage) = 4u,
* which breaks all four (the stretcher stretches 69 ps against 259 ps: 300 ps pulse, 2 fF, tt)
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7 N1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM6 Y N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM5 Y N1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
.ends PSTR
