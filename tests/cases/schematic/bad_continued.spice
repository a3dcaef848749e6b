* the bad value is on a continuation line; the error names the device's first line (3)
.subckt BAD A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos
+ w=0.74u
+ l=0.13q
.ends BAD
