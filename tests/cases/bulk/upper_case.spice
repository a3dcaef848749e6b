* INV_MB with every model in upper case, bulk on BP
.SUBCKT INV_MB A Y BP VDD VSS
X0 Y A VDD BP SG13_LV_PMOS ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS SG13_LV_NMOS ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
.ENDS INV_MB
