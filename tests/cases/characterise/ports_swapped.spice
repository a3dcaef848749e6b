* INV_MB with A and Y exchanged on the subcircuit line
.subckt INV_MB Y A BP VDD VSS
X0 Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends INV_MB
