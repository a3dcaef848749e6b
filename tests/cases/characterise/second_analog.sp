* SLICE2_PSBBICS_P analog pins by small-signal admittance at 100 MHz, every input low
* The test puts in the model lines, the netlist path and BP's rest level.
{models}
.include {netlist}
Vpwr pwr 0 1.2
Va0 a0 0 0
Va1 a1 0 0
Vbp bp 0 DC {rest} AC {bp_ac}
Vgate gate 0 DC 0.8 AC {vg_ac}
X0 a0 a1 y0 y1 bp gate sense out pwr 0 SLICE2_PSBBICS_P
.control
ac lin 1 100meg 100meg
let bp_c = abs(imag(i(vbp))) / (2 * 3.14159265 * 100e6)
let vg_c = abs(imag(i(vgate))) / (2 * 3.14159265 * 100e6)
echo result bp_c $&bp_c
echo result vg_c $&vg_c
.endc
.end
