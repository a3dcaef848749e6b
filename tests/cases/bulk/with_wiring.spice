* INV_MB in the form that signoff extract writes, with wiring capacitors and pre_layout=0
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD BP sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A BP 7.3e-17
Cw1 BP VDD 1.15e-16
Cw2 BP Y 1.26e-16
Cw3 VDD VSS 2.04e-16
.ends INV_MB
