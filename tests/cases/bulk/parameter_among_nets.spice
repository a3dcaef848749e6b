* INV_MB with a parameter written among the PMOS nets
.subckt INV_MB A Y BP VDD VSS
X0 Y A w=1.12u VDD BP sg13_lv_pmos l=0.13u
.ends INV_MB
