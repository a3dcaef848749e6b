* PSBBICS_P whose stretcher instance has lost its VSS net
.subckt BBICS_P BP VG OUT VDD VSS
XM1 BP BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2 OUT BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM3 OUT VG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends BBICS_P
.subckt PSTR A Y VDD VSS
XM4 N1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 Y N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 Y N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSTR
.subckt PSBBICS_P BP VG SENSE OUT VDD VSS
XSENSOR BP VG SENSE VDD VSS BBICS_P
XSTRETCH SENSE OUT VDD PSTR
.ends PSBBICS_P
