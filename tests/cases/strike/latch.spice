* ALARM_LATCH as the netlist reader sees it: the ports and both device kinds, with no function
.subckt ALARM_LATCH SET CLK CLR Q VDD VSS
X0 Q SET VDD VDD sg13_lv_pmos ad=0.2016p pd=2.16u as=0.2016p ps=2.16u w=0.84u l=0.13u pre_layout=0
X1 Q CLK VSS VSS sg13_lv_nmos ad=0.1008p pd=1.32u as=0.1008p ps=1.32u w=0.42u l=0.13u pre_layout=0
Cw0 Q VSS 1.25e-16
Cw1 CLR SET 4.1e-17
.ends ALARM_LATCH
