* every suffix, case-insensitive keywords, continuations and comments between them
.SUBCKT UNITS A Y
+ VDD VSS
XF  Y A VSS VSS sg13_lv_nmos w=740000000f l=130000P
XP  Y A VSS VSS sg13_lv_nmos w=740000p    l=130N
XN  Y A VSS VSS sg13_lv_nmos w=740n       l=0.13u
XU  Y A VDD VDD SG13_LV_PMOS W=4U         L=0.13U ng=5
XMM Y A VSS VSS sg13_lv_nmos w=0.00074m   l=1.3e-4M
XK  Y A VSS VSS sg13_lv_nmos w=7.4e-10k   l=1.3e-10K
XG  Y A VSS VSS sg13_lv_nmos w=7.4e-13meg l=1.3e-13MEG
XB  Y A VSS VSS sg13_lv_nmos w=7.4e-7     l=1.3e-7
XC  Y A VSS VSS sg13_lv_nmos
* a comment inside a continued line
+ w = 1.12u
+ l = 130n m=2 ng=2
.ENDS UNITS
.end
this text after .end is not read
