* INV_MB with a second PMOS whose model is in upper case and whose bulk is on VDD
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD BP sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X2 Y A VDD VDD SG13_LV_PMOS ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
.ends INV_MB
