* INV defined twice (second at line 6)
.subckt INV A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends INV

.subckt INV A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends INV
