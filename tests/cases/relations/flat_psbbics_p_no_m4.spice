* PSBBICS_P drawn flat with M4 left out: the first stage is no inverter, so no stretcher can be
* found, and PSBBICS_P must hold one
.subckt BBICS_P BP VG OUT VDD VSS
XM1 BP BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2 OUT BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM3 OUT VG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends BBICS_P
.subckt PSBBICS_P BP VG SENSE OUT VDD VSS
XSENSOR BP VG SENSE VDD VSS BBICS_P
XM5 N1 SENSE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 OUT N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 OUT N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSBBICS_P
