* ALARM_LATCH clock-to-Q at one table point, measured by ngspice itself (slew 0.0966 ns, load 23.4 fF)
* The clock ramp spans 0.0966 / 0.6 = 0.161 ns, so its 20 to 80 percent time is the table's slew.
* Q is cleared, set by a SET pulse, and cleared again by the clock edge at 6 ns with CLR high.
* The test puts in the model lines and the netlist path below.
MODELS
.include NETLIST
Vdd vdd 0 1.2
Vset set 0 PWL(0 0 2n 0 2.02n 1.2 2.5n 1.2 2.52n 0)
Vclk clk 0 PWL(0 0 0.5n 0 0.52n 1.2 1n 1.2 1.02n 0 5.9195n 0 6.0805n 1.2)
Vclr clr 0 1.2
Xdut set clk clr q vdd 0 ALARM_LATCH
Cload q 0 23.4f
.tran 2p 9n
.meas tran clock_to_q TRIG v(clk) VAL=0.6 RISE=2 TARG v(q) VAL=0.6 FALL=LAST
.meas tran q_fall_slew TRIG v(q) VAL=0.96 FALL=LAST TARG v(q) VAL=0.24 FALL=LAST
.meas tran q_before FIND v(q) AT=5.9n
.control
set num_threads=1
run
.endc
.end
