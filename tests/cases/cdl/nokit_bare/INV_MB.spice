* INV_MB with an NMOS of a model that no kit has, written without sizes
.subckt INV_MB A Y BP VDD VSS
XMP Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u ng=1
XMN Y A VSS VSS nokit
.ends INV_MB
