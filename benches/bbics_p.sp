BBICS_P stated bench: quiet output, output under a stated BP current, and trip current
* BP is loaded by a DC current sink to VSS; in the quiet state the sink is off
Vdd vdd 0 {vdd}
Vss vss 0 0
Vg vg 0 {vg}
Ibp bp vss 0
Xdut bp vg out vdd vss BBICS_P

.control
op
let out_quiet = v(out)
let bp_quiet = v(bp)
echo "out_quiet_v = $&out_quiet"
echo "bp_quiet_v = $&bp_quiet"
alter Ibp dc = 40u
op
let out_loaded = v(out)
echo "out_loaded_v = $&out_loaded"
dc Ibp 0 60u 0.1u
meas dc trip_current when v(out)=0.6 rise=1
let trip_ua = trip_current * 1e6
echo "trip_current_ua = $&trip_ua"
.endc
.end
