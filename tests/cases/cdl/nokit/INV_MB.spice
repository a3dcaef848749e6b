* INV_MB with an NMOS of a model that no kit has
.subckt INV_MB A Y BP VDD VSS
XMP Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS nokit w=0.74u l=0.13u ng=1
.ends INV_MB
