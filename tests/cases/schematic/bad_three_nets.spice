* MOS line with three nets (line 3)
.subckt BAD A Y VDD VSS
XMN Y A VSS sg13_lv_nmos w=0.74u l=0.13u
.ends BAD
