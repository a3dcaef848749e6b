SLICE_END stated bench: BP stays apart from both supplies
* BP is held halfway between the rails, so a short to either rail draws a large current
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbp bp 0 {vdd/2}
Xdut bp vdd vss SLICE_END

.control
op
let leak = abs(i(Vbp)) * 1e9
echo "bp_current_na = $&leak"
.endc
.end
