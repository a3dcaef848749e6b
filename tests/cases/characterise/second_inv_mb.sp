* INV_MB at one table point, measured by ngspice itself (slew 0.174 ns, load 64.8 fF)
* The ramp spans 0.174 / 0.6 = 0.29 ns from 0 to 1.2 V, so its 20 to 80 percent time is the table's slew.
* The test puts in the model lines and the netlist path below.
MODELS
.include NETLIST
Vpwr pwr 0 1.2
Vwell well 0 1.2
Vin drive 0 PWL(0 0 1n 0 1.29n 1.2 11n 1.2 11.29n 0)
Vsense drive a 0
Xdut a y well pwr 0 INV_MB
Cload y 0 64.8f
.tran 0.5p 21n
.meas tran fall_delay TRIG v(a) VAL=0.6 RISE=1 TARG v(y) VAL=0.6 FALL=1
.meas tran rise_delay TRIG v(a) VAL=0.6 FALL=1 TARG v(y) VAL=0.6 RISE=1
.meas tran fall_slew TRIG v(y) VAL=0.96 FALL=1 TARG v(y) VAL=0.24 FALL=1
.meas tran rise_slew TRIG v(y) VAL=0.24 RISE=1 TARG v(y) VAL=0.96 RISE=1
.meas tran rise_charge INTEG i(vsense) FROM=0.9n TO=10.9n
.meas tran fall_charge INTEG i(vsense) FROM=10.9n TO=20.9n
.control
set num_threads=1
run
.endc
.end
