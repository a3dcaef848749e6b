* the inverter under another name than its file's
.subckt INV A Y BP VDD VSS
XMP Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends INV
