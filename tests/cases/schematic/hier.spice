* INV inside BUF inside TOP, plus a device directly in TOP
.subckt INV A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends INV
.subckt BUF A Y VDD VSS
XI1 A MID VDD VSS INV
XI2 MID Y VDD VSS INV
.ends BUF
.subckt TOP IN OUT VDD VSS
XM0 IN OUT 0 VSS sg13_lv_nmos w=0.5u l=0.13u
XB1 IN OUT VDD VSS BUF
.ends TOP
