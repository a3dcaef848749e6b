* BBICS_P with M1 given m=2 and M2 left single, a 2:1 mirror
.subckt BBICS_P BP VG OUT VDD VSS
XM1 BP BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=2
XM2 OUT BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM3 OUT VG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends BBICS_P
