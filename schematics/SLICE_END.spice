* SLICE_END, end of a slice's BP island: ties, guard ring and supply stripes, no devices
.subckt SLICE_END BP VDD VSS
.ends SLICE_END
