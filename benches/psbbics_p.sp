PSBBICS_P stated bench: a current pulse drawn from BP gives an OUT pulse wider than SENSE
* Xdut is struck by a 100 uA, 300 ps current pulse out of BP. Xdc has its SENSE forced
* so that a DC sweep finds the stretcher's own switching voltage on the same netlist.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vg vg 0 {vg}
Ibp bp vss pulse(0 100u 200p 20p 20p 300p 10n)
Xdut bp vg sense out vdd vss PSBBICS_P
Vforce sense_dc 0 0
Xdc bp_dc vg sense_dc out_dc vdd vss PSBBICS_P

.control
* analyses start new plots, so thresholds travel as shell variables
op
let supply = v(vdd)
let half = supply / 2
set supplyv = "$&supply"
set halfv = "$&half"
dc Vforce 0 $supplyv 1m
meas dc trip when v(out_dc)=$halfv rise=1
set tripv = "$&trip"
echo "switching_v = $tripv"
tran 1p 3n
meas tran sense_up when v(sense)=$tripv rise=1
meas tran sense_down when v(sense)=$tripv fall=1
meas tran out_up when v(out)=$halfv rise=1
meas tran out_down when v(out)=$halfv fall=1
let sense_width = (sense_down - sense_up) * 1e12
let out_width = (out_down - out_up) * 1e12
let stretch = out_width - sense_width
echo "sense_width_ps = $&sense_width"
echo "out_width_ps = $&out_width"
echo "stretch_ps = $&stretch"
.endc
.end
