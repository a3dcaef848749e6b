* INV_MB with its .ends line lost
.subckt INV_MB A Y BP VDD VSS
X0 Y A VDD BP sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
