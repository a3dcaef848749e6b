* INV_MB with an NMOS width finer than 0.01 nm
.subckt INV_MB A Y BP VDD VSS
XMP Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=740.005n l=0.13u ng=1
.ends INV_MB
