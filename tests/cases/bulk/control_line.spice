* INV_MB with a parameter line inside it
.subckt INV_MB A Y BP VDD VSS
.param width=1.12u
X0 Y A VDD BP sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
.ends INV_MB
