* a slice whose PSBBICS_P has the stretcher drawn flat, beside two monitored inverters: the
* inverters are not stretchers, the one stretcher holds all four relations
.subckt INV_MB A Y BP VDD VSS
XMP Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends INV_MB
.subckt BBICS_P BP VG OUT VDD VSS
XM1 BP BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM2 OUT BP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM3 OUT VG VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends BBICS_P
.subckt PSBBICS_P BP VG SENSE OUT VDD VSS
XSENSOR BP VG SENSE VDD VSS BBICS_P
XM4 N1 SENSE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM5 N1 SENSE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=5
XM6 OUT N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=5
XM7 OUT N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSBBICS_P
.subckt SLICE2_PSBBICS_P A0 A1 Y0 Y1 BP VG SENSE OUT VDD VSS
XI0 A0 Y0 BP VDD VSS INV_MB
XI1 A1 Y1 BP VDD VSS INV_MB
XSENSOR BP VG SENSE OUT VDD VSS PSBBICS_P
.ends SLICE2_PSBBICS_P
