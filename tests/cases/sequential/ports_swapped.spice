* ALARM_LATCH with SET and CLR exchanged on the subcircuit line
.subckt ALARM_LATCH CLR CLK SET Q VDD VSS
X0 Q TB VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Q TB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ALARM_LATCH
