* INV_MB with a width that is not a number
.subckt INV_MB A Y BP VDD VSS
XMP Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.7.4u l=0.13u ng=1
.ends INV_MB
