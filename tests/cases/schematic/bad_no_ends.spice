* .subckt at line 2 never closed
.subckt BAD A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
