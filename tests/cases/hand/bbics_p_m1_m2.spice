* BBICS_P with M1 and M2 as two 0.6 um devices each (m=2), equal to 1.2 um
.subckt BBICS_P BP VG OUT VDD VSS
XM1 BP BP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2
XM2 OUT BP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2
XM3 OUT VG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends BBICS_P
