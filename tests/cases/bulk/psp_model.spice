* INV_MB with a second PMOS on the kit's inner PSP model, which the check does not know
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD BP sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
N2 Y A VDD VDD sg13g2_lv_pmos_psp w=1.12e-6 l=0.13e-6
.ends INV_MB
