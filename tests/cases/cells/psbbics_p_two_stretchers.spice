* PSBBICS_P with a second PSTR in series
.subckt PSBBICS_P BP VG SENSE OUT VDD VSS
XSENSOR BP VG SENSE VDD VSS BBICS_P
XSTRETCH SENSE MID VDD VSS PSTR
XSTRETCH2 MID OUT VDD VSS PSTR
.ends PSBBICS_P
