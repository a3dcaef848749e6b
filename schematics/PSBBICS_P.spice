* PSBBICS_P, BBICS_P driving the stretcher PSTR; SENSE is the unstretched sensor output
.subckt PSBBICS_P BP VG SENSE OUT VDD VSS
XSENSOR BP VG SENSE VDD VSS BBICS_P
XSTRETCH SENSE OUT VDD VSS PSTR
.ends PSBBICS_P
