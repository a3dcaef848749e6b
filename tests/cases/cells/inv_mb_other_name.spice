* A file named for INV_MB that holds a differently named inverter
.subckt INV_X A Y BP VDD VSS
XMP Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends INV_X
