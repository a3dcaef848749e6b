* INV_MB with its PMOS drain lost
.subckt INV_MB A Y BP VDD VSS
XMP A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends INV_MB
