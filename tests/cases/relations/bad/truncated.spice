* cut off before .ends
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM5 N1 A VSS VSS sg13_lv_nmos w=4u
