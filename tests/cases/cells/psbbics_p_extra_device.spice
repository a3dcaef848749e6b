* PSBBICS_P with a MOS device of its own beside the two subcells
.subckt PSBBICS_P BP VG SENSE OUT VDD VSS
XSENSOR BP VG SENSE VDD VSS BBICS_P
XSTRETCH SENSE OUT VDD VSS PSTR
XM9 OUT SENSE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends PSBBICS_P
