* INV_MB with its NMOS only
.subckt INV_MB A Y BP VDD VSS
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
.ends INV_MB
