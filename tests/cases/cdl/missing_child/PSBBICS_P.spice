* PSBBICS_P alone, without the schematics of BBICS_P and PSTR
.subckt PSBBICS_P BP VG SENSE OUT VDD VSS
XSENSOR BP VG SENSE VDD VSS BBICS_P
XSTRETCH SENSE OUT VDD VSS PSTR
.ends PSBBICS_P
