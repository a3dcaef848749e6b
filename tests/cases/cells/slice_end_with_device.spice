* SLICE_END with a MOS device, which the cell does not draw
.subckt SLICE_END BP VDD VSS
XM1 BP VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends SLICE_END
