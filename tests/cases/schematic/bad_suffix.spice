* unknown suffix x on w (line 3)
.subckt BAD A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12x l=0.13u
.ends BAD
