* M5 drawn as two devices of 2u, M6 as 3u and 1u, M7 with drain and source written the other way
* round: W_M5 = W_M6 = 4u, all four hold
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5A N1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM5B VSS A N1 VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM6A Y N1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=3
XM6B Y N1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XM7 VSS N1 Y VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSTR
