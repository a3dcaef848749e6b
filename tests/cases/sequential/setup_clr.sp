* ALARM_LATCH setup of CLR rising against the rising CLK, searched by ngspice itself
* Both ramps last 0.51636 / 0.6 = 0.8606 ns, so their 20 to 80 percent times are the grid's second slew.
* Q is cleared, set, and then cleared again by the clock edge at 5 ns once CLR has risen early enough.
* A point passes when Q ends low and its clock-to-Q is at most 1.1 times that with CLR 1.5 ns early.
* The search halves the offsets from -0.5 to 1 ns ten times, to 1.5 ps.
* The test puts in the model lines and the netlist path below.
MODELS
.include NETLIST
.param off=1.5n tclk=5n ramp=0.8606n
Vdd vdd 0 1.2
Vset set 0 PWL(0 0 2n 0 2.02n 1.2 2.5n 1.2 2.52n 0)
Vclk clk 0 PWL(0 0 0.5n 0 0.52n 1.2 1n 1.2 1.02n 0 {tclk-ramp/2} 0 {tclk+ramp/2} 1.2)
Vclr clr 0 PWL(0 1.2 1.5n 1.2 1.52n 0 {tclk-off-ramp/2} 0 {tclk-off+ramp/2} 1.2)
Xdut set clk clr q vdd 0 ALARM_LATCH
Cq q 0 1f
.control
set num_threads=1
set lo = -0.5e-9
set hi = 1e-9
alterparam off = 1.5e-9
reset
tran 5p 8n
meas tran relaxed TRIG v(clk) VAL=0.6 RISE=2 TARG v(q) VAL=0.6 FALL=LAST
set relaxed = "$&relaxed"
repeat 10
  let middle = ($lo + $hi) / 2
  set middle = "$&middle"
  alterparam off = $middle
  reset
  tran 5p 8n
  meas tran qend FIND v(q) AT=7.9n
  let met = 0
  if qend < 0.12
    meas tran delay TRIG v(clk) VAL=0.6 RISE=2 TARG v(q) VAL=0.6 FALL=LAST
    if delay <= 1.1 * $relaxed
      let met = 1
    end
  end
  if met = 1
    set hi = $middle
  else
    set lo = $middle
  end
end
echo setup_low = $lo
echo setup_high = $hi
echo relaxed_delay = $relaxed
.endc
.end
