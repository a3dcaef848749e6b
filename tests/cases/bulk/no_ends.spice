* INV_MB without its .ends
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD BP sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
