* INV_MB defined twice, bulk on BP in the first and on VDD in the second
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD BP sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
.ends INV_MB
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
.ends INV_MB
