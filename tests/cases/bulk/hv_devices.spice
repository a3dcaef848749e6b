* INV_MB with thick-oxide devices, PMOS bulk on BP
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD BP sg13_hv_pmos w=1.12u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
.ends INV_MB
