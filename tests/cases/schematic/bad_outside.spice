* device before any .subckt (line 2)
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.subckt BAD A Y VDD VSS
.ends BAD
