* instantiates PSTR without defining it: PSTR comes from another file of the set
.subckt TOP IN OUT VDD VSS
XP1 IN OUT VDD VSS PSTR
.ends TOP
