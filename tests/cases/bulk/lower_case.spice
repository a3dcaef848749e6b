* INV_MB written in lower case throughout, bulk on bp
.subckt inv_mb a y bp vdd vss
x0 y a vdd bp sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
x1 y a vss vss sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
cw0 bp vdd 1.15e-16
.ends inv_mb
