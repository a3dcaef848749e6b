* bare w=1.2 would be 1.2 m (line 3)
.subckt BAD A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.2 l=0.13u
.ends BAD
