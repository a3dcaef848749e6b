* BP of SLICE10 as in bp_netlist.spice, with M1 and one wiring capacitor at m=2
Cw1 S10_A0 S10_BP 8.5e-17 m=2
Cw2 S10_BP S10_SENSE 7.0e-17
Cw3 S10_A0 VDD 4.0e-17
X4 S10_Y0 S10_A0 VDD S10_BP sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X5 S10_Y0 S10_A0 VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X15 VDD S10_BP S10_BP VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u m=2 pre_layout=0
X16 S10_SENSE S10_BP VDD VDD sg13_lv_pmos ad=0.408p pd=3.08u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
