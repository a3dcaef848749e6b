* INV_MB with capacitors only
.subckt INV_MB A Y BP VDD VSS
C0 A Y 1f
.ends INV_MB
