* two ordinary inverters in series from a port (a buffer, no PSTR): taken as a stretcher, so
* the check fails on it rather than letting a stretcher drawn this way pass unchecked
.subckt BUF A Y VDD VSS
XP1 N1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 N1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP2 Y N1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 Y N1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BUF
