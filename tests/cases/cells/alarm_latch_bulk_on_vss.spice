* ALARM_LATCH with the output PMOS bulk on VSS
.subckt ALARM_LATCH SET CLK CLR Q VDD VSS
* clock
XMPC C CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
XMNC C CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* next state D = !(TB | CLR)
XMPD1 ND CLR VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMPD2 D TB ND VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMND1 D TB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMND2 D CLR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* master, open while CLK is low
* SET pulls MB and TB down through 0.84 um, and the slave feedback pulls T up through 0.84 um,
* so that the short SET pulse of a strike just above threshold is held
XMT1N M C D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMT1P M CLK D VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMPM1 NM SET VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMPM2 MB M NM VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMNM1 MB M VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNM2 MB SET VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1
XMPF1 NF1 MB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMPF2 M C NF1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMNF2 M CLK NF2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNF1 NF2 MB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* slave, open while CLK is high
XMT2N T CLK M VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMT2P T C M VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
XMPS1 NS SET VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMPS2 TB T NS VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMNS1 TB T VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNS2 TB SET VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1
XMPG1 NG1 TB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMPG2 T CLK NG1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMNG2 T C NG2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XMNG1 NG2 TB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* output
XMPQ Q TB VDD VSS sg13_lv_pmos w=1.12u l=0.13u ng=1
XMNQ Q TB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends ALARM_LATCH
